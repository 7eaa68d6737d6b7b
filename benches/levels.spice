* Bench levels through their source resistance

.subckt levels vref vwe vssa
vref ref0 vssa 0.8
rref ref0 vref 1k
vwe we0 vssa 1.35
rwe we0 vwe 1k
.ends levels
