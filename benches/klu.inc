* KLU solves the extracted core's 840 fingers about four times faster than the
* default sparse solver. It breaks .noise, so the noise decks leave it out.
* noopiter goes straight to gmin stepping, which the bias loops need anyway.
* At the default relative pivot threshold (1e-3), and again at 1e-2, a
* mismatch sample of the cancellation bench at fast_cold ran into NaN on its
* operating point, so pivots are chosen at 1e-1.
.option klu noopiter pivrel=1e-1
