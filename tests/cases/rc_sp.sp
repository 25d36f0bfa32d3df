four-port rc network for the s-parameter scripts
.param rseries=25
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

* shunt r at the input, shunt c at the output, so s11 and s22 differ
rshunt inp inn 200
rseriesp inp outp {rseries}
rseriesn inn outn {rseries}
cload outp outn 1p

.control
sp lin 1000 10meg 10g
write sp_hi.raw
alterparam rseries=50
reset
sp lin 1000 10meg 10g
write sp_lo.raw
sp lin 1001 10meg 10g
write sp_off_grid.raw
.endc
.end
