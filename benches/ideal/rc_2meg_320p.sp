switched rc, ideal parts, 2 MOhm and 320 pF, switch always on
.param r=2meg c=320p
.param tstep=100u edge=1n tstop=7.2m tmax=0.5u

* step and buffer
vin in 0 PWL(0 0 {tstep} 0 {tstep+edge} 1)
ebuf buf 0 in 0 1

* rc
r1 buf out {r}
c1 out 0 {c}

.options reltol=1e-4
.tran 1u {tstop} 0 {tmax}
.end
