cd RUN && bash -e -o pipefail -c '.venv/bin/python benches/logic_bench.py'
