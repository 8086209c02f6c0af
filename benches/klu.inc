* KLU solves the extracted core's 840 fingers about four times faster than the
* default sparse solver. It breaks .noise, so the noise decks leave it out.
* noopiter goes straight to gmin stepping, which the bias loops need anyway.
* With the default relative pivot threshold (1e-3) one mismatch sample's
* operating point ran into NaN at fast_cold, so pivots are chosen at 1e-2.
.option klu noopiter pivrel=1e-2
