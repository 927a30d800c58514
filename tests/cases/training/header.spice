* tt
* The first line of signoff's header for a run at tt, the only line that docs/make_training.py reads (written
* by hand for the tests).
