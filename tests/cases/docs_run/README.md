# A cut of a real sign-off run's folder

Written by `.venv/bin/python tests/cases/make_docs_run_case.py RUN b703b8f`; do not edit by hand. RUN was
the folder `build/signoff/idryx` of the clean-clone `.ci/run` at commit b703b8f (verdict
PASS), cut to what `docs/make_tables.py` (`make docs`) reads: the logs' figure lines (each name's
last value), the lane bench's offset tables, the model's and the logic bench's JSON keys that the tables
read, and report.json's verdict and spec check. No figure was changed. That run was made before the benches
recorded their provenance: each command point's provenance.json here was written by the generator, with
commit b703b8f and a clean tree as .ci/run recorded them for that run, and the ngspice, kit and Python
versions of the machine that ran it. Read by `tests/test_make_tables.py`.
