* KLU solves the extracted core's 840 fingers about four times faster than the
* default sparse solver. It breaks .noise, so the noise decks leave it out.
* noopiter goes straight to gmin stepping, which the bias loops need anyway.
.option klu noopiter
