* A test top cell for tests/test_wireloads.py (not a circuit of the project).
* int1: two leaf cells and a net between them
.subckt int1 inp x1p phi1 vdd vss
XA inp mid phi1 vss leafa
XB mid x1p vdd vss leafb
.ends int1
