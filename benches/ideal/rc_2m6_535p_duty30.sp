switched rc, ideal parts, 2.6 MOhm and 535 pF, 30% duty in a 100 kHz frame
.param r=2.6meg c=535p frame=10u on=3u
.param tstep=1m edge=1n tstop=57m tmax=0.3u

* step and buffer
vin in 0 PWL(0 0 {tstep} 0 {tstep+edge} 1)
ebuf buf 0 in 0 1

* rc and switch
r1 buf far {r}
s1 far out ctl 0 ideal
c1 out 0 {c}

* on-window centred in the frame, so the step at a frame boundary falls in the hold
vctl ctl 0 PULSE(0 1 {(frame-on)/2-edge/2} {edge} {edge} {on-edge} {frame})
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e15

.options reltol=1e-4
.tran 1u {tstop} 0 {tmax}
.end
