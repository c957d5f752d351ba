* Mode inputs held static at 1.2 V CMOS levels, each through 1 kohm
.param code=3

.subckt controls enable code0 code1
venable enablein 0 1.2
renable enablein enable 1k
vcode0 code0in 0 {1.2*(code - 2*floor(code/2))}
rcode0 code0in code0 1k
vcode1 code1in 0 {1.2*floor(code/2)}
rcode1 code1in code1 1k
.ends controls
