* two devices that share a model, one unused device and a binned model
.subckt nokit__nfet d g s b mult=1
.param w=1 l=1
Mmain d g s b nokit__core l={l} w={w}
.ends nokit__nfet

.subckt nokit__pfet d g s b mult=1
Xinner d g s b nokit__pfet_inner
.ends nokit__pfet

.subckt nokit__pfet_inner d g s b
Mmain d g s b nokit__pcore.0 l=1 w=1
.ends nokit__pfet_inner

.subckt nokit__unused d g s b
Mmain d g s b nokit__ucore l=1 w=1
.ends nokit__unused

.model nokit__core.0 nmos level=54
+ vth0 = {nokit_vth}
.model nokit__core.1 nmos level=54 vth0={nokit_vth}
.model nokit__pcore.0 pmos level=54 toxe={nokit_tox}
.model nokit__ucore nmos level=54
