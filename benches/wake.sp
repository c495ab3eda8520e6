ARELA channel wake-up from power-down
.include cells/arela_channel.sp
.include benches/channel_tb.inc
* The transient starts from the power-down operating point, so 1 us before
* the enable edge is enough. With 10 us, 40 % of the time points of a run
* fell there, in nanosecond steps on picoampere residues of that operating point.
.param en_timed=1 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u shift=1

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

* 1e15 Ohm from every node to ground, five decades above the GOhm input
* nodes and a few fA at most. Without it the internal nodes of the rhigh chain
* of R2 made the matrix singular in some operating points on the extracted
* preamplifier.
.option rshunt=1e15

* Charge left on the two input nodes at release, on Cin and Cf, as a voltage on
* Cin: the inverting side's minus the non-inverting side's. A probe only, it
* loads nothing. Cf/Cin is the ratio of the preamplifier's unit counts.
.param cf_over_cin={2/222}
Brelease release 0 V=v(xdut.xpre.gn)-v(inp)-v(xdut.xpre.gp)+v(inr)
+ +cf_over_cin*(v(xdut.xpre.gn)-v(xdut.pre)-v(xdut.xpre.gp)+v(vref))

* 100 uV step, 150 us after the enable edge
Vsig sig vss dc 0 ac 1 PWL(0 0 151u 0 152u 100u)

.control
* Vectors live in the plot of the analysis that made them, so the figures
* are carried across analyses as variables.

* enabled operating point and gain
alterparam en_dc = 1
.include benches/released_op.inc
let out_op = v(out) - v(vss)
set out_op = "$&out_op"
* pseudo-resistor gate lines against vref, to which the wake-up must settle
let gate_n_op = v(xdut.xpre.vgn) - v(vref)
let gate_p_op = v(xdut.xpre.vgp) - v(vref)
set gate_n_op = "$&gate_n_op"
set gate_p_op = "$&gate_p_op"
ac lin 1 1e3 1e3
let gain_1k = vm(out)
let phase_1k_deg = 180 / pi * vp(out)
set gain_1k = "$&gain_1k"
set phase_1k_deg = "$&phase_1k_deg"

* Release noise, an estimate from .noise: the state just before the last
* release, with the settle switches open and the late path still closed. The
* charge on each Cin at that instant stays there. The band starts at 50 Hz,
* the planned high-pass corner, below which the operating point itself moves.
alterparam ramp_hold = 1k
reset
noise v(release) vsig dec 20 50 100meg
setplot previous
wrdata wake_release_noise.txt onoise_spectrum
alterparam ramp_hold = 1e15

* wake-up from power-down
alterparam settle_dc = 0
alterparam en_dc = 0
alterparam shift = 0
reset
* The transient runs at abstol 1e-13, as the other transient decks do: at
* 1e-15 the sources' fA branch currents in power-down did not converge.
option abstol=1e-13
save out vref xdut.pre xdut.xpre.gp xdut.xpre.gn xdut.xpre.vgn xdut.xpre.vgp xdut.xpre.late
tran 0.2u 261u
* the last release: the late phase falls through half the supply
meas tran late_fall when v(xdut.xpre.late)=v(vref) fall=1
meas tran out_150u find v(out) at=151u
meas tran out_250u find v(out) at=251u
meas tran gp_down find v(xdut.xpre.gp) at=0.9u
meas tran gn_down find v(xdut.xpre.gn) at=0.9u
meas tran pre_down find v(xdut.pre) at=0.9u
meas tran vref_down find v(vref) at=0.9u
meas tran gate_n_150u find v(xdut.xpre.vgn) at=151u
meas tran gate_p_150u find v(xdut.xpre.vgp) at=151u
meas tran vref_150u find v(vref) at=151u
meas tran gate_n_250u find v(xdut.xpre.vgn) at=251u
meas tran gate_p_250u find v(xdut.xpre.vgp) at=251u
meas tran vref_250u find v(vref) at=251u
let gp_down_mv = 1e3 * (gp_down - vref_down)
let gn_down_mv = 1e3 * (gn_down - vref_down)
let pre_down_mv = 1e3 * (pre_down - vref_down)
print gp_down_mv gn_down_mv pre_down_mv
let out_op = $out_op
let gain_1k = $gain_1k
let phase_1k_deg = $phase_1k_deg
let gate_n_op = $gate_n_op
let gate_p_op = $gate_p_op
let step_v = 100e-6
let release_band_low = 50
let t_en = 1u
print late_fall t_en out_op out_150u out_250u gain_1k phase_1k_deg step_v release_band_low gate_n_op gate_p_op gate_n_150u gate_p_150u vref_150u gate_n_250u gate_p_250u vref_250u > wake_values.txt

* OUTPUT TRACE
* Resampled on the 0.2 us grid after every measurement, to keep the file small.
let out_mv = 1e3 * (v(out) - v(vref))
linearize out_mv
wrdata wake_out.txt out_mv
.endc
.end
