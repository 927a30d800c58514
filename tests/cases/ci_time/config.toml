# written by tests/cases/make_ci_time_case.py (known times, no simulation)
[[bench]]
name = "rl"
deck = "benches/rl.sp"

[[bench]]
name = "model"
command = ".venv/bin/python benches/lane.py --model"
minutes = 45

[[bench]]
name = "lane"
command = ".venv/bin/python benches/lane.py"
minutes = 90

[[bench]]
name = "offset"
command = ".venv/bin/python benches/offset.py"
minutes = 90

[[bench]]
name = "power"
command = ".venv/bin/python benches/power.py"
minutes = 60

[[bench]]
name = "logic"
command = ".venv/bin/python benches/logic_bench.py"
minutes = 30
