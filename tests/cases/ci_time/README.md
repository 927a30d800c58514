# A sign-off run's folder and .ci/run's phase times (written, not simulated)

Written by `.venv/bin/python tests/cases/make_ci_time_case.py`; do not edit by hand. Its known times are in that script's docstring; times.json holds each file's modification time (seconds after start_epoch), which git does not keep and the tests set on a copy. Read by `tests/test_make_ci_time.py`.
