.subckt oscillator_model tail div8 div16 div16b vdd vss
+ vlow=0.4 vhigh=0.5 vcentre=0.45 i0=200u i1=3m i2=0
+ ilow=100u ihigh=300u icentre=200u f0=4g f1=4e12 f2=0 f3=0
+ free=2n fstart=4g edge=60

* ring load on the tail
vload tail load 0
xload load vss ring_load vlow={vlow} vhigh={vhigh} vcentre={vcentre} i0={i0} i1={i1} i2={i2}

* ring phase in cycles, kept as its excess over fstart times time so that the node stays near 0 V
* The model runs at fstart until free, because the bias and tail start from 0 V and the reference must
* meet the divider's first edge.
bphase vss excess i = time < {free} ? 0 : 1e-12*({f0} - {fstart}
+ + ({f1} + 2*{f2}*(min(max(i(vload), {ilow}), {ihigh}) - {icentre}) + 3*{f3}*(min(max(i(vload), {ilow}), {ihigh}) - {icentre})^2)
+ * (i(vload) - min(max(i(vload), {ilow}), {ihigh}))
+ + {f1}*(min(max(i(vload), {ilow}), {ihigh}) - {icentre}) + {f2}*(min(max(i(vload), {ilow}), {ihigh}) - {icentre})^2
+ + {f3}*(min(max(i(vload), {ilow}), {ihigh}) - {icentre})^3)
cexcess excess vss 1e-12
rexcess excess vss 1e12

* divider outputs, rising as the phase passes each multiple of 8 and 16 cycles
bdiv8 div8 vss v = v(vdd)/2*(1 + tanh({edge}*sin(3.14159265358979*(v(excess) + {fstart}*time)/4)))
bdiv16 div16 vss v = v(vdd)/2*(1 + tanh({edge}*sin(3.14159265358979*(v(excess) + {fstart}*time)/8)))
bdiv16b div16b vss v = v(vdd) - v(div16)
.ends oscillator_model

* ring load, a quadratic in v(tail) within the fitted range continued along its tangent outside it
.subckt ring_load tail vss vlow=0.4 vhigh=0.5 vcentre=0.45 i0=200u i1=3m i2=0
bload tail vss i = {i0} + ({i1} + 2*{i2}*(min(max(v(tail), {vlow}), {vhigh}) - {vcentre}))
+ * (v(tail) - min(max(v(tail), {vlow}), {vhigh}))
+ + {i1}*(min(max(v(tail), {vlow}), {vhigh}) - {vcentre}) + {i2}*(min(max(v(tail), {vlow}), {vhigh}) - {vcentre})^2
.ends ring_load
