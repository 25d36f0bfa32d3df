divider written as ascii and binary raw files
v1 in 0 dc 0 ac 1 sin(0 1 1g)
r1 in out 100
r2 out 0 300

.control
op
tran 10p 2n
ac lin 5 1g 2g
dc v1 -1 1 0.5
set filetype=ascii
write ascii.raw tran1.allv ac1.allv dc1.allv
set filetype=binary
write binary.raw tran1.allv ac1.allv dc1.allv
.endc
.end
