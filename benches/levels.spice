* Bench levels through their source resistance

* 100 pF stands for the reference's own decoupling; without it the converter's
* comparator kicks vref through 1 kOhm and ngspice stalls on the edge
.subckt levels vref vwe vssa
vref ref0 vssa 0.8
rref ref0 vref 1k
cref vref vssa 100p
vwe we0 vssa 1.35
rwe we0 vwe 1k
cwe vwe vssa 100p
.ends levels
