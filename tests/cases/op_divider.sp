* divider whose operating point tests/cases/op_divider.raw holds (ngspice -b op_divider.sp, then the date line blanked)
.subckt sub a b
r1 a n1 1k
r2 n1 b 1k
.ends
v1 in 0 1
x1 in 0 sub
c1 in x 1p
r3 x 0 1k
.control
op
set filetype=ascii
write op_divider.raw all
.endc
.end
