# A cut of a real sign-off run's folder

Cut by `.venv/bin/python tests/cases/make_docs_run_case.py RUN b703b8f`. RUN was the folder
`build/signoff/idryx` of the clean-clone `.ci/run` of commit bcee8d2 (verdict PASS), whose results were
recorded in commit b703b8f ("Results of the clean-clone CI run at bcee8d2"; its docs/ci_time.md names the
run's commit, bcee8d2). It is cut to what `docs/make_tables.py` (`make docs`) reads: the logs' figure lines
(each name's last value), the lane bench's offset tables, the model's and the logic bench's JSON keys that the
tables read, and report.json's verdict and spec check. No figure was changed. That run was made before the
benches recorded their provenance: each command point's provenance.json here was written by the generator,
with the commit it was given, b703b8f (the commit that recorded the run, not bcee8d2, the commit the run was
of), a clean tree, and the ngspice, kit and Python versions of the machine that ran it; the logs' first lines
name b703b8f the same way. Read by `tests/test_make_tables.py`.
