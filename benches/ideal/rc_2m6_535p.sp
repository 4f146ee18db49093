switched rc, ideal parts, 2.6 MOhm and 535 pF, switch always on
.param r=2.6meg c=535p
.param tstep=1m edge=1n tstop=22m tmax=1u

* step and buffer
vin in 0 PWL(0 0 {tstep} 0 {tstep+edge} 1)
ebuf buf 0 in 0 1

* rc
r1 buf out {r}
c1 out 0 {c}

.options reltol=1e-4
.tran 1u {tstop} 0 {tmax}
.end
