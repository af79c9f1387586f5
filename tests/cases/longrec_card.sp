* longrec_card: a model card in the form `make model` writes, for tests/test_longrec.py
* (continuation lines, comments, SPICE scale letters)
.model rkzm rakzdemod_va GM=2.9e-4 VL=65m ; compression
* loads
+ REFF = 52k ABUF=0.88
+ VOS=-1.5m
.model other_model nmos level=1
