* SUPPLY AND TRIM PINS
.param code=4 ramp=0 iref=100u
.param vsup={vdd}
* with ramp=1 every supply and pin starts from zero and rises in 100 ns
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vdd vdd 0 pwl(0 {vsup*(1-ramp)} 100n {vsup})
vtrim2 trim2 0 pwl(0 {vsup*bit2*(1-ramp)} 100n {vsup*bit2})
vtrim1 trim1 0 pwl(0 {vsup*bit1*(1-ramp)} 100n {vsup*bit1})
vtrim0 trim0 0 pwl(0 {vsup*bit0*(1-ramp)} 100n {vsup*bit0})

* POWER-DOWN PIN
* PD is held at VSS, so the macro is on, unless a deck moves its edges: it starts at pd_start
* (1 for VDD), rises at pd_up and falls at pd_down, each edge pd_edge long. The defaults lie past
* the end of every run.
.param pd_start=0 pd_up=1 pd_down=2 pd_edge=1n
vpd pd 0 pwl(0 {vsup*pd_start} {pd_up} {vsup*pd_start} {pd_up+pd_edge} {vsup} {pd_down} {vsup}
+ {pd_down+pd_edge} 0)

* BIAS GENERATOR
* The reference current is drawn out of IBIAS by a kit NMOS mirror, so its noise reaches the macro.
* At 1.6 uA/um and L = 2 um the sink stays saturated with IBIAS near 0.29 V at slow_hot and
* sinks within 2% of 100 uA at tt. The low-power rows lower iref with their `at`.
iref vdd nref pwl(0 {iref*(1-ramp)} 100n {iref})
xmref nref nref 0 0 sg13_lv_nmos w=64u l=2u ng=16
xmout ibias nref 0 0 sg13_lv_nmos w=64u l=2u ng=16

* NODES THAT THE START-UP AND WAKE-UP BENCHES WAIT FOR
.control
set settle_nodes = ( rfin rfout )
.endc
