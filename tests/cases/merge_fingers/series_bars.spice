* A test case of layout/merge_fingers.py's series joining, written for the project's tests:
* X0, X1, X2 are three rhigh bars of 10 um in series from a to b through n1 and n2, which nothing
* else touches (one device of 30 um plus two joints' heads); X3 and X4 meet at p, a port, and
* X5 and X6 at g, a transistor's gate too, so neither pair is joined; X7 is another width.
.subckt series a b c p d g vss
X0 a n1 vss rhigh l=10u w=0.5u b=0
X1 n2 n1 vss rhigh l=10u w=0.5u b=0
X2 n2 b vss rhigh l=10u w=0.5u b=0
X3 c p vss rhigh l=5u w=0.5u b=0
X4 p d vss rhigh l=5u w=0.5u b=0
X5 c g vss rppd l=4u w=0.5u b=0
X6 g d vss rppd l=4u w=0.5u b=0
X7 d q vss rhigh l=4u w=1u b=0
X8 vss g vss vss sg13_lv_nmos w=1u l=0.13u ng=1
C0 n1 vss 3f
C1 n2 c 3f
C2 a b 1f
R0 n2 vss 1e+9
.ends series
