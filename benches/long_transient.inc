.include transient.inc

* Newton's voltage tolerance at 10 uV. At the default 1 uV the long transients stopped with "timestep too small"
* at a quiet bias node where the bench's inputs move. The short row bench stops with it at sf_cold_low, so it is
* kept to the long benches.
.option vntol=1e-5
