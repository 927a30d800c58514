cd RUN && bash -e -o pipefail -c '.venv/bin/python benches/lane.py --model'
