Run folders for tests/test_seeds.py (docs/make_seeds.py), written by hand: three measurement-only lane
runs (seeds 7001, 7002, 7003; each folder's spec/lane/tt holds the lane bench's command.log and
provenance.json) and the whole lane at the worst of them (worst/, seed 7002, the smallest margin). The
figures are made up to known values (7001's are the sign-off run's where the bench printed them); the
provenance is one made-up clean tree.
