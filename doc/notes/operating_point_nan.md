# Thermal NaN at the operating point

## Failure
Every ff_hot run, and the enable and bias_settle benches at every corner,
printed "The temperature limiting function received NaN." before the first
operating point and then fell back on dynamic gmin stepping. The two-tone
bench at ff_hot took 2.7 times as long as at tt for the same time points.

## Cause
The kit's npn13G2 is a VBIC 1.15 model (level 9) with self-heating, whose
thermal node t carries the temperature rise through rth and cth. ngspice
starts every VBIC instance at its junction limit (Vbe at Vcrit) with no
temperature rise, and its self-heating limiter prints the message when a
Newton step hands it a NaN on that node. The message names no device, so the
bias bank's operating point at ff_hot was bisected with selft=0 on groups of
units. With every unit unheated the operating point converged directly, and
with any single unit heated, whichever it was, the NaN came back. The hbt
card plays no part, since hbt_typ at 85 C gives the same result.

A single unit with its terminals held by sources shows the two effects
behind the message. The table below gives what each start printed.

| One unit, collector at 1 V | -40 C | 27 C | 85 C |
|----------------------------|-------|------|------|
| Base at 0.85 V | clean | clean | NaN, gmin stepping |
| Base at 0 V (no current) | clean | NaN, gmin stepping | NaN, gmin stepping |
| Base at 0.85 V, thermal node nodeset to 0 | clean | clean | clean |
| Base at 0 V, thermal node nodeset to 0 | clean | gmin stepping | gmin stepping |
| Base at 0 V, selft=0 | clean | gmin stepping | gmin stepping |

At 85 C the self-heating start fails for every unit. At lower temperatures
it fails for units that carry no current, which the enable bench (EN low and
open) and bias_settle (EN low until 50 ns) hold by design. A unit that
carries no current also fails the direct Newton iteration without
self-heating, so gmin stepping remains there even when the NaN is avoided.
In the bias bank with EN low, the thermal nodesets removed both at tt and
ff_hot, but at ss_cold gmin stepping remained.

No ngspice option avoids the message. Each of the following was tried on
the bias bank's operating point at ff_hot, and each still printed the NaN,
or failed to converge: noopiter, gminsteps=0 (source stepping, no
convergence), noopiter with gminsteps=0 and srcsteps=1 or 10, gminsteps=10,
noopiter with gminsteps=20 or with gminfactor=2, itl1=1000, gmin=1e-9, gshunt=1e-9,
rshunt=1e9, cshunt=1e-15, reltol=1e-4, klu and `.nodeset all=0`.

## Fix
A `.nodeset` of 0 on each unit's thermal node holds the temperature at
ambient while ngspice converges the junctions, and releases it for the final
iterations, so the operating point converges directly to the same solution.
A nodeset needs the node names, which differ from one netlist to the next
(magic's X28 to X96 in the extracted leaves, the schematic names in the
core configuration, X91 to X161 in the flat top cell). It therefore cannot
be set once in a configuration's [spice] section. `upmix.netlist probes`
writes it beside the probe lists, as benches/thermal_nodeset.inc for the 71
units of benches/vce_units.csv, so it follows the extracted names. Every
deck of the mixer's configuration that can take it includes it (tran, stab
inside its board subcircuit, s22, compress, twotone, twotone_long, lodrive,
losweep, tran_long, absmax and the model bench's twotone_fit), and so does
the em bench's own deck. The model bench's transistor runs use the same
decks.

The other benches cannot take it as they stand:

- enable: ngspice 45 crashes (segmentation fault) on a tf analysis whenever
  the deck holds any `.nodeset`, even on a two-resistor divider, and the
  bench reads each unit's base resistance with tf. Its units with EN low or
  open carry no current, where no start avoids the message.
- bias_settle, lo_peak and the top cell's top_gain: signoff rewrites
  xdut.x28.t to xdut.x28_t when xdut is the extracted cell itself, so
  ngspice ignores the nodeset with a warning. bias_settle also starts with
  EN low.

The bench posts (`upmix.post`) refuse a run whose log reports the message,
except for enable and gain (top_gain), for the reasons above, and compress.
The planted Gm degeneration fault runs compress, and its faulted core takes
the NaN at 85 C in spite of the nodeset. `make check` therefore reads the
logs of the sign-off's own compress, model and em runs with `python3 -m
upmix.runlog`. The benches left with the message stand in signoff/pending
as operating_point_nan.

The logs before and after the change are compared below (NaN message and
gmin stepping, from `signoff sim ... --samples 0`).

| Bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|-------|-----------|----------|----------------|---------------|---------------|--------------|
| tran | clean | clean | clean | clean | NaN, gmin | clean |
| stab | clean | clean | clean | clean | NaN, gmin | clean |
| enable | NaN, gmin | unchanged | NaN, gmin | unchanged | NaN, gmin | unchanged |
| bias_settle | NaN, gmin | unchanged | NaN, gmin | unchanged | NaN, gmin | unchanged |

Every figure of tran (13) and stab (11) is unchanged at the three corners,
except lo_leak_dbm_en20 at ff_hot, which moves in its last printed digit
from -52.5407 dBm to -52.5406 dBm.

## Check against the transient
The tran deck at ff_hot was run with the IF and LO sources at zero, once
with the gmin-stepped operating point and once with the thermal nodesets.
Each operating point was compared with the mean over 380 ns to 400 ns of a
transient started from it, and with the mean over 3.9 us to 4 us of a
transient started from zero (uic). The table below gives the gmin-stepped
case. The transients' measures print seven digits.

| Quantity | Operating point | Transient from it | Transient from zero |
|----------|-----------------|-------------------|---------------------|
| VB | 0.871970 V | 0.871970 V | 0.871970 V |
| VLO | 1.749793 V | 1.749793 V | 1.749793 V |
| VCE | 1.045035 V | 1.045035 V | 1.045035 V |
| VLOB | 1.860761 V | 1.860761 V | 1.860761 V |
| VEF | 2.271386 V | 2.271386 V | 2.271386 V |
| Supply current | 30.10368 mA | 30.10368 mA | 30.10385 mA |

The three agree within 1 uV and 0.0006 %, and the nodeset operating point
lies within 0.3 uV and 0.00005 % of the gmin-stepped one. Both operating
points are therefore the settled state, and the message costs no accuracy.
With EN low, bias_settle's operating point also matches its transient before
EN rises (VB within 11 uV at every corner).

## Run times
The cost of the fallback is run time at ff_hot. With the same 25692 Newton
iterations and 10008 time points, the transient after the gmin-stepped
operating point spent 45.7 s in matrix factorization against 14.8 s after
the nodeset start, which points at the pivot order that gmin stepping
leaves. The table below gives wall times at ff_hot, two runs at a time.

| Run at ff_hot | Before | After |
|---------------|--------|-------|
| stab (`signoff sim`) | 187 s | 132 s |
| tran (`signoff sim`) | 47 s | 40 s |
| Two-tone deck cut to 40 ns (tt: 28 s) | 72 s | 28 s |

`python3 -m upmix.runlog FOLDER...` lists every run.log and em.log under
the folders that prints the message, and fails when it finds one or finds
no log.

With the generated include in every deck of the mixer's configuration, the
ff_hot runs of s22, compress and twotone (`signoff sim ... --corner ff_hot`,
three at a time) printed no NaN and no gmin stepping, gave the same figures
as before, and took 22 s, 267 s and 159 s, against 48 s, 362 s and 378 s in
the last clean-clone run before the change.

## The quadrature pair
With the thermal nodesets of its own generated include
(benches/iq/thermal_nodeset.inc), every ff_hot deck of frieze_iq still fell
back on gmin stepping and printed the message, and the stab bench's eight
parts took over 11 CPU-minutes at ff_hot before they reached their first
AC analysis. Here the direct Newton iteration fails even with every unit's
self-heating off (selft=0 on every unit still needed gmin stepping), and
passes with the ff models at 27 C, so the start of the circuit, not of the
thermal nodes, is at fault.

Nodesets on subsets of the nodes of a converged operating point at ff_hot
were tried on the ssb deck's operating point. Before the second VB helper
was added, one nodeset on the balun's EF collector was enough; with it, the
same nodeset no longer was, and neither were nodesets on every node of the
bias bank, of both Gm-and-quad groups or of the balun. Every node of both
LO paths was enough, and of those the pre-gain base GB and the tail base TB
of each path are enough on their own. Both hang on a bias line (VLO and VB)
through a resistor with a capacitor at the base.

benches/iq/path_nodeset.inc starts both at fixed levels (GB at 1.7 V, TB
at 0.9 V, near VLO and VB at every corner; 1.7/0.9 V, 1.71/0.95 V and
1.75/1.0 V all converged directly at ff_hot). Every deck of the pair that
holds the thermal nodeset includes it (enable cannot, for the tf crash
above). The operating points of ssb at tt and ss_cold and of compress, s22
and the stab deck's eight parts at ff_hot then converged directly, so the
pair's posts refuse the message as the mixer's do. The narrow margin is the
hazard: a change to the pair can bring the fallback back, and the posts
will then refuse the run.

## The six-unit quad
With the quad at six units a device, every ff_hot deck of the mixer fell
back on gmin stepping again (tran, s22, stab, compress, the model bench's
runs and the em bench), although the thermal nodeset still named all 83
units. In an operating-point copy of the tran deck the direct iteration
failed at ff_hot and at 85 C with ss models (2.375 V and 2.625 V) and tt
models (2.375 V), and passed with ff models at 2.375 V. It failed at the
same four with self-heating off on every unit (selft=0), so again the start
of the circuit was at fault. The extracted leaves before the change failed
in the same copy at 2.375 V and 85 C with tt and ss models.

A nodeset on any one net of the reference loop (VB, IREF, QR's collector or
one Gm emitter) at its exact ff_hot level started ff_hot directly, but only
within a few millivolts: VB converged from 0.86 V to 0.872 V and failed from
0.84 V and from 0.875 V up. Fixed levels on VB, on the 24 Gm emitters, on
the bias bank's nets or on the core's each failed at some corner.
Nodesets on every named net of the part and of the board at the ff_hot
operating point started all 11 corners tried directly. At the typical
operating point the part's own nets alone did so at all 14 corners tried
(tt, the locked ss_cold and ff_hot, and crossings of the supply,
temperature and models), with the same solution as the gmin-stepped one
(VB within 0.02 uV at ff_hot and at ss, 2.375 V, 85 C).

`make probes` therefore runs bench start (benches/start_op.sp: tran's board
at rest at tt, holding only the thermal nodes) and writes
benches/start_nodeset.inc with `python3 -m upmix.netlist start`: a nodeset
of each of the 65 nets inside the part at its typical level, under the
names of the extracted leaves. Every deck that takes the thermal nodeset
also takes this one. CI rebuilds it and fails if it differs from the
committed file. The whole-part decks (top_gain and top_compress) still
cannot take nodesets and fall back at 85 C.
