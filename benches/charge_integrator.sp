* Running charge out of TOP into the ideal virtual ground vtop, integrated by the
* simulator: 1 V on qint is 1 C. The resistor only gives the node a DC path. A DC leakage
* through vtop at the operating point would put I * 1e18 on qint (610 V with the slice
* extracted "rc"), where reltol no longer resolves femtocoulombs, so it starts at 0.
fq 0 qint vtop 1
cq qint 0 1
rq qint 0 1e18
.ic v(qint)=0
