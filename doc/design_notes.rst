Design notes
============

Each entry is a failure met while building the design, with its cause and its fix. Figures
name the run that made them and say which view of tap_core it simulated. Until tap_core was
drawn, every run used the schematic: transistors with the kit's junction areas (its sg13_lv and
sg13_hv subcircuits compute as, ad, ps and pd from w and ng when as is left at zero) and
cparasitic wire loads on the long nets, with the passives as models. Since it is drawn, the
sign-off simulates the extracted core (capacitance only) with the route straps from the drawn
lengths, and the wire loads are gone from the cells.

Shared ground return made the two stages oscillate near 40 GHz
--------------------------------------------------------------

Cause. In the first ground network the stage-1 and stage-2 taps reached the pad ground only
through the chain of inductor returns (L_in, the interstage, L_c2, L_out). Stage 2's return
current then flowed under stage 1's emitter, which closed a loop through the ground. At
fast_cold the input turned active at 37 to 41 GHz (S11 up to +2 dB), with K at -0.3 and delta at
1.3. Tying either stage tap to the reference by an ideal short restored K above 2, which located
the loop. Shorting the supply straps or making the cascode decaps ideal did not help.

Fix. Each stage tap now has its own 10 pH strap to the pad ground (``xg_s1`` and ``xg_s2`` in
``prism_tap.spice``), as the emitter vias of each stage would in the layout. The taps are still
separate nets joined only through return reactances.

Noise figure over the limit at slow_hot
---------------------------------------

Cause. The networks were first sized for gain, match, ripple and K at tt, slow_hot and
fast_cold. That point gave 6.2 dB at tt but 8.9 dB at slow_hot (``noise`` at each corner). A
lossless L_in took only 0.7 dB off, so the loss was mostly in the noise mismatch of Q1, which
the power match alone does not see.

Fix. The search that sizes the networks (C_in, L_in, the interstage windings and k, L_c2,
C_out, L_out and the damping resistors) also holds the noise figure at slow_hot. The first
schematic's search was run by hand and gave 5.85 dB at slow_hot with S11 still under -10 dB.
It is now kept as ``tools/size_network.py`` (``make size``), described below.

Supply power close to the 40 mW limit
-------------------------------------

Cause. With Q1 of 4 emitters and Q3 of 8, the one-emitter sense devices and the equal-density
bias replicas each carried 1.1 mA, and the whole amplifier drew 19.8 mA, 39.6 mW at tt (``op``
at tt).

Fix. Q1 and Q2 have 6 emitters and Q3 and Q4 have 12, so every sense and replica unit carries
0.75 mA. The stage currents were trimmed to 4.6 and 9.0 mA by the Widlar resistor and the pmos
mirror widths, and the supply power is 34.5 mW at tt (``op`` at tt). The plan's 31 mW assumed
1 mA for the whole bias, where the equal-density replicas alone take 1.5 mA.

Cascodes over 1.5 V under the -22 dBm tone
------------------------------------------

The ``vce`` row includes a -22 dBm tone at the input, and at fast_cold (28 dB of gain) that
tone drives the output stage into compression. Each attempt below is a run of ``op`` at
fast_cold unless it says otherwise.

1. The first output network presented about 600 ohm at c2 (the voltage at c2 was 3.4 times
   that at rf_out at 60 GHz), and Q4 swung to 1.90 V even at tt. vcas2 moved from vcc - 0.12 V
   to vcc - 50 mV, so Q4 holds one Vbe of DC, and the networks were resized with the c2 to
   rf_out voltage ratio held under 1.05 across the band. Q4 still reached 1.93 V at fast_cold.
2. The waveforms showed vcas2 bouncing by 0.2 V with Q4's base current spikes and the
   interstage driving b3 by 0.3 V. Three decaps on vcas2 and a Widlar output in the bias mirror,
   whose current rises with temperature, brought Q4 to 1.80 V.
3. Stage 2 now feeds its supply tap through its own 16 ohm rppd, which drops 0.15 V, so Q4 sits
   near 0.8 V of DC and keeps 0.7 V of swing. vcas1 moved to vcc - 0.15 V for the same reason
   on Q2, and the vcas sinks got 0.7 V and 0.8 V of series drop. The largest Vce is now
   1.47 V (Q2) at fast_cold and 1.27 V at tt. The margin is small, and the output P1dB at
   fast_cold was left to the model, which now puts the input P1dB there at -19.2 dBm.

Detector reads u low against the base amplitude
-----------------------------------------------

Cause. The block bench ``benches/blocks/testpath.sp`` drives det_in with a known 60 GHz
amplitude and compares the u that the ratio readout gives with the u of the amplitude at Qd's
base. At tt the ratio gives 0.75 of it (0.76 at fast_cold, 0.73 at slow_hot, 0.67 at
slow_cold). Most of the loss is Qd's emitter resistance (28.5 ohm at 100 uA) and the rest is
its collector-voltage dependence. A lone npn13G2 driven at its base gives 0.63 of the ideal
I0(u) - 1 for the same reason.

Fix. The tester's constant is the effective coupling from rf_out to an ideal square-law
junction, taken from the whole amplifier at tt, the cap divider times the detector's own
factor. The first schematic gave 0.178. What is left over the corners is printed by ``infer``
as ``gain_error_db``. The second detector (below) has two emitters at 200 uA, which keeps 75%
of u against 67% for one emitter at that current, and its constant is 0.1493 from ``infer`` at
tt on the drawn core (the schematic gave 0.1576, because extraction adds about 4 fF at Qd's
base). The third, with four one-emitter units at about 150 uA and its bias in tap_det
(described below), gives 0.14903 on the drawn core.

Test-pin settling with the pin loaded as on the tester
------------------------------------------------------

Cause. The first ``infer`` loaded the pin with 100 fF and read det and dm inside one 15 ns
transient. With the pad (72 fF, stated in ``benches/testpin.inc`` because the kit's bondpad
model is empty), the kit's diodevdd_2kv and diodevss_2kv and 0.3 pF of probe needle and trace,
the pin holds about 0.53 pF, and the 9 kohm detector load gave 6.5 to 6.7 ns. Five of those per
reading cost 102 s of CPU at tt and 131 s at slow_hot on the schematic (scratch copies).

Fix. The loads are 4.5 kohm and Qd and Qdm have two emitters at 200 uA, so the drop stays at
0.9 V. The RF-off readings come from two operating points, each with its own selection. The
RF-on run selects det only, measures the pin's time constant with a 100 kHz probe first
(detector load and gate resistance into the whole pin capacitance), and lasts five of them
plus 0.5 ns of averaging. dm is taken from the RF-off reading, and the deselected dm node is
watched during the tone so that the post script can fail the run if the tone moved it by more
than 0.1 dB of gain (it moves it by 0.02 to 0.04 dB). The pin settles with 3.1 to 4.0 ns at
tt, slow_hot and fast_cold and 7.3 ns at slow_cold, where the det gate's on-resistance reaches
10.3 kohm. Wider det and dm gates in tap_mux would shorten the slow_cold run; that is not done.

Drawn-core CPU time of the infer bench
--------------------------------------

Cause. Magic's netlist lists each MOS finger as its own device, 283 of them against the
schematic's 45, and one ``infer`` run at slow_hot took 323 s of CPU against 80 s on the
schematic (ngspice alone on the run folder's deck), about 90 CPU minutes for the 16 runs.

Fix. ``tools/merge_fingers.py`` merges the fingers of each device (same gate, bulk, model and
length between the same two nets) into one instance with the summed width, junction areas
and perimeters and ng set to the finger count, and the sign-off simulates that netlist
(``extracted`` key of tap_core). Every capacitance and every other device stays as
extracted. The merged run at slow_hot takes 121 s, and it reads det 30 uV and S21 0.02 dB
away from the unmerged one.

Early compression and a 12.5 dB gain spread
--------------------------------------------

The first schematic met every small-signal row but compressed far below the -22 dBm input of
the P1dB row. The ``compress`` bench (a -22 dBm tone held for 5 ns, the fundamental at rf_out
taken by a DFT over the last ten cycles) is the transistor check of it. Each attempt below is
one change and its figures, from scratch ngspice runs of the project's decks on the cell
netlists at the four sign-off corners (the search runs come from ``tools/size_network.py``).

1. The 36 ohm rppd across L_c2 went, and stage 2 got 6.9 ohm of emitter degeneration as an
   82 ohm rppd under each of the twelve Q3 units. On the old networks S21 spread from 16.1 dB
   (slow_hot) to 20.7 dB (fast_cold) with 8 ohm, but the gain drop at fast_cold was still
   2.1 dB with 6 ohm. The waveforms showed c1 swinging 1.14 V peak to peak, because stage 1
   carried most of the gain through a 4:1 impedance step-down in the interstage.
2. The networks were searched again with the c1 gain held under 6 at fast_cold. The search
   could not hold the corners together: 14.9 dB at slow_hot, 23.1 dB at fast_cold and 6.6 dB
   of NF. The HBT corner alone moves a stage by about 2 dB (hbt wcs against bcs at tt, 4.3 and
   3.6 dB for the pair), and stage 1 had nothing to hold its gain.
3. Stage 1 got an emitter inductor of about 22 pH (``xl_e1``, an ind4t outside the core on the
   new pin e1). It sets the real part of the input at ωT·L_e and makes the stage gain follow
   ωT rather than gm. The search then met every target: 16.8 to 22.0 dB, NF 5.6 dB, S11 under
   -10.5 dB. The gain drop was 0.73, 0.46, 0.92 and 1.12 dB at tt, slow_hot, slow_cold and
   fast_cold.
4. The route straps of the core went into ``prism_tap.spice`` (placeholders of 4 pH each), and
   K fell to -5.6 at fast_cold. Removing the straps one at a time pointed at vcas2: 4 pH in
   the bases of Q4a and Q4b gives the cascode a negative output resistance. A 10 ohm base
   stopper with a local 150 fF MIM bypass on the device side (``Rb4``, ``Cb4``) brought K back
   to 1.8. A local bypass alone left K at -8.4.
5. With the straps the gain drop was 1.07 dB at slow_cold and 1.09 dB at fast_cold. Comparing
   the fundamental at b3, c1 and c2 with the small-signal values showed stage 1 dropping 0.2
   to 0.4 dB and stage 2 the rest, with e4 swinging 1 dB more than the small-signal value at
   fast_cold: Q4's current was clipping. The Widlar output made stage 2's current
   proportional to absolute temperature, 7.6 mA at -40 C. Stage 2 now takes its replica
   current from a plain copy of the 100 uA reference (Q8 and M5 in tap_bias), 8.7 to 9.4 mA
   at every corner, and its degeneration keeps the gain nearly independent of that current.
   Stage 1 keeps the Widlar current. With a load-line target at c2 (``|v(c2)/v(rf_out)|``
   under 1.15) in the search, the gain drop is 0.59, 0.48, 0.60 and 0.59 dB.

6. With tap_core drawn, extracted and given its route straps from the drawn lengths (b1, b3
   and gnd_s2 near 11 pH each, vcas2 17 pH), S21 fell to 17.4 dB at tt and 13.7 dB at
   slow_hot, with 2.4 dB of ripple. The inductor models alone were searched again around the
   extracted core (``make size-extracted``), keeping the drawn C_in, C_out and damping. The
   emitter inductor fell to 7 pH, since the e1 route adds 7 pH of its own. The extracted core
   then gives 19.5, 16.0, 18.7 and 22.2 dB at tt, slow_hot, slow_cold and fast_cold, and a
   gain drop of 0.36, 0.33, 0.38 and 0.38 dB (scratch runs of ``sp`` and ``compress`` on the
   extracted netlist).

The network values in ``spice/network.inc`` and the C_in, C_out and primary damping sizes in
the stage schematics are written by ``make size``, which runs ``tools/size_network.py``: a
Nelder-Mead search of 150 steps over the ``sp`` deck at the four corners and ``.noise`` at
slow_hot, against the targets of the plan's budget with margin (S21 of 16.3 to 22 dB, ripple
2 dB, S11 -10.5 dB, K 1.3, NF 5.6 dB, the c1 gain and the c2 load line). It took about 10
minutes on 5 cores on the schematic. ``make size-extracted`` runs the same search over the
inductor values alone on the netlist that ``signoff extract`` writes; it took about 35 minutes
on 5 cores shared with other runs, because each extracted run is slower.

Mismatch of the bias replicas
-----------------------------

Cause. npn13G2's mismatch model draws each instance's area with 10% sigma whatever its
number of emitters. The first schematic mirrored one replica instance against one Q1
instance of six emitters (a 14% sigma ratio error), and its worst of 12 samples at slow_hot
was 12.78 dB.

Fix. Q1 is six one-emitter instances against a replica of two (Q5a, Q5b), and Q3 twelve
instances, each with its own emitter rppd, against a replica of two units of the same kind
(Q6a, Q6b with Re6a, Re6b). The ratio errors are 8.2% and 7.6%, and the replica bases are
fed through 3.5 and 6.5 times the ballast of the stage, for the base current of seven and
thirteen units against two. ``signoff sim ... sp`` gives 15.58 to 17.00 dB at slow_hot (sigma
0.44 dB) and 19.19 to 20.60 dB at tt over the 12 fixed-seed samples, on the schematic. The
ratio readout cancels the detector pair's area error, but only while the pair stays out of
saturation, which its bias must see to (below).

Detector pair saturating under its own bias mismatch
----------------------------------------------------

Cause. The pair took its current from a one-emitter diode Q7, fed by the pmos M4 off the Widlar
side of tap_bias, against the two-emitter Qd and Qdm. One instance against one instance is a 14%
sigma ratio in the npn13G2 mismatch model, and the Widlar current and the rppd loads both rise
with temperature while Vbe falls, so the load drop grew where the headroom shrank. Over the 12
fixed-seed samples at tt det rested from 0.703 to 1.245 V, and in sample 9 it sat 0.096 V below
Qd's base (``signoff sim ... dethead --corner tt`` on the extracted core of commit 97e029a, with
the new ``dethead`` bench).

Fix. The bias diode Qb moved into tap_det, and Qd, Qdm and Qb are four one-emitter units each,
placed in two rows as a common centroid between tied dummies (7% sigma for each ratio). Qb is fed
from vcc through Rfeed = RL / 0.745 and shunted to gnd_dc by Rshunt = RL / 0.255, both rppd of the
loads' width and orientation. With equal units the load drop is then 0.745 vcc - Vbe, so det rests
about 0.255 vcc above Qd's base at every corner and temperature, with only resistor ratios in it.
M4 and Q7 are gone from tap_bias, and the detector draws 0.50 mA at tt as before. The rest point
was centred so that the 12 samples keep clear of saturation at 1.9 V and of the 1.5 V Vce row at
2.1 V and -40 C, since the mismatch spreads each device's rest point by 0.04 to 0.07 V sigma.

On the extracted core (``signoff sim ... dethead --corner C``, at commit bfbf75c):

.. list-table::
   :header-rows: 1

   * - corner
     - det at rest (V)
     - collector over base, nominal (V)
     - least over 12 samples (V)
     - highest det or dm over 12 samples (V)
   * - tt
     - 1.268
     - 0.505
     - 0.362
     - 1.380
   * - slow_hot
     - 1.192
     - 0.488
     - 0.350
     - 1.299
   * - slow_cold
     - 1.313
     - 0.481
     - 0.366
     - 1.403
   * - fast_cold
     - 1.354
     - 0.524
     - 0.378
     - 1.468

Note that extraction keeps the four units of each device apart only while no schematic device
has an Nx equal to their count: signoff gathers parallel emitters with the same nets into devices
of a width that the schematic uses. So there must be no Nx = 4 device in tap_core, or the units
merge into one draw of 10% sigma. With the two-emitter detector gone, the stage-1 replica Q5a and
Q5b is now extracted as two devices as well. That raised stage 1's current on the extracted core
from 4.544 to 4.574 mA and the power at tt from 38.38 to 38.46 mW (``op`` at tt); with Q5 merged
back into one device by hand in a scratch copy of the netlist, the power was 38.388 mW against
38.383 mW before, so the detector itself costs what it did.

The detector now sits beside stage 2's out pin. det_in is a TopMetal2 pin on the top edge at
(91.8, 182.5), 25 um from out, and its strap to Ccd's top plate is 3.7 pH (``spice/routes.inc``).
det and dm run down to the mux on Metal5, 10 um apart, and vcc and gnd_dc on the top metals.

The rows that the change moves, on the extracted core, before (the README results of the CI run
at commit e3920da, or a ``signoff sim`` run at commit 97e029a where marked) and after
(``signoff sim`` runs at commit bfbf75c, the tester constant at 0.14903):

.. list-table::
   :header-rows: 1

   * - bench and corner
     - figure
     - before
     - after
   * - op, tt
     - power_mw
     - 38.383 (97e029a)
     - 38.459
   * - op, tt
     - vce_max_v
     - 1.269 (97e029a)
     - 1.289
   * - op, fast_cold
     - vce_max_v
     - 1.379
     - 1.416 (dm, under the -22 dBm tone)
   * - sp, tt
     - s21_60g_db
     - 19.480 (97e029a)
     - 19.523
   * - infer, tt
     - gain_error_db
     - 0.011
     - 0.0001
   * - infer, tt, worst of 12 samples
     - gain_error_db
     - 1.009
     - 0.165
   * - infer, slow_hot
     - gain_error_db
     - 0.333
     - 0.050

The time constant of infer's loaded pin is now 3.96 ns at tt and 4.97 ns at slow_hot, a little
longer than before because of the 4.8 kohm loads.

Attempts on the way, each on the extracted core unless it says otherwise:

1. A pair current fed from the 100 uA reference, as the plan first had it: a one-unit copy of
   the reference sank 100 uA at the diode node, which with Rfeed = RL sets det 0.45 V above the
   base. In scratch block decks of the detector and its bias on the kit's corners (30 seeds,
   outside the project) det rested 0.40 to 0.51 V above the base, but the copy carries the
   one-unit reference's own 14% error, the spread was 93 mV sigma and the least of 30 samples
   was 0.18 V at fast_cold, for 0.62 mA. Not kept.
2. The first drawing ran the bd and bdm tracks side by side. The tone moved dm by 228 uV
   (0.119 dB of gain, against the 0.1 dB that infer allows) and infer refused the run. bd and
   bdm no longer run next to each other, nor det and dm.
3. That drawing put the det pole at 245 MHz, against 443 MHz before (scratch ac runs with a test
   current into det, enables low). Two causes added: 62 fF of wire on det, and the four units'
   base-collector capacitance multiplied through the 1.2 kohm base resistor. Rbd and Rbm at
   330 ohm gave 331 MHz, tracks 1 um apart with det and dm 10 um apart 390 MHz, Metal5 for the
   long routes 418 MHz, and dropping the minimum filter caps, which the wire now outweighs,
   413 MHz with the final 4.8 kohm loads.
4. With Rbd at 330 ohm more of the tone reached vbdet and was rectified in Qb, which lowered
   Qdm's base: dm moved by 201 uV (0.098 dB). Cvb, 150 fF at vbdet, brings it to 55 uV
   (0.014 dB).
5. The four-unit Qd and its wiring lowered the effective coupling from 0.149 to 0.116, which puts
   a 12 dB gain at 85 C under the tester's u floor of 0.1 (the known-gain test of the tester
   procedure). Ccd and Ccm went from 8 to 11 fF, and the coupling is 0.14903 again.
6. With Rfeed = RL / 0.72 and 4.5 kohm loads the least sample was 0.397 V (slow_hot), but one
   sample put dm at 1.513 V at fast_cold. RL / 0.745 with 4.8 kohm loads centres the samples
   (table above) at the same current.

Strap resistance in the bias mirrors
------------------------------------

Cause. The ground and supply straps of ``prism_tap.spice`` carried their 60 GHz loss as a
series resistor, which is about 0.4 ohm for 10 pH. At DC the 9 mA of stage 2 then lifted its
ground tap by 3.4 mV over the bias ground, a 13% current error that no layout would have.

Fix. A strap now takes its loss as a shunt resistor across the inductance (the same Q of 10
at 60 GHz) and a DC resistance of wide top metal, about 20 mohm for 15 pH.

Layout of tap_core
------------------

tap_core is drawn by ``layout/tap_core.tcl``, one Magic script with a subcell for each block,
from kit PCells that ``layout/pcells.py`` makes one at a time in KLayout from the schematic
netlist. Each failure below was shown by ``signoff run --only drc,lvs`` on a block or on the
whole core, and each fix is in the script.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - failure
     - cause and fix
   * - pSD.b between npn13G2 cells
     - A 7.0 um pitch left a 0.30 um pSD gap. The cells abut at 6.7 um.
   * - Metal2 to Metal5 minimum area
     - Single-cut via pads of 0.32 um square are under 0.144 um². Pads are at least 0.4 um.
   * - MIM.f on the detector filter caps
     - 1.14 um square is 1.2996 um², under 1.30 um². The PCell is drawn at 1.145 um, 0.9% more
       area, inside LVS's 1%.
   * - TM1.a on the 2.26 um coupling caps
     - The cap's own top plate is too narrow. Every top plate gets a 1.64 um TopMetal1 strap.
   * - Cnt.d at the poly contact rows
     - Magic puts contact cuts on a fixed grid, flush with the row's edge. Poly and metal now
       extend 0.08 and 0.06 um beyond the row.
   * - lv pmos extracted as a pnp
     - An ntap's buried layer within 1.05 um of the p+ area. The tie is placed 1.1 um away.
   * - NBL.b in the mux
     - Magic writes a buried layer under every tied n-well, and two wells were 0.96 um apart.
       The mirror row moved up.
   * - open resistor end in LVS
     - 1.8 um TopVia2 boxes held no cut. TopVia2 boxes are 2.1 um and TopVia1 boxes 0.72 um.
   * - LVS refused ideal elements
     - The schematic's cparasitic wire loads. They are removed from the drawn cells, whose
       wiring now comes from extraction.
   * - device count mismatch after the bias change
     - Every pmos gate was on one strap. The pmos row and its gate tracks now come from the
       netlist, so the stage-2 branch (Q8, M5, pd2) needed no edit.
   * - det_in shorted to gnd_dc, vcc_s2 to vfeed2, e4 to vcas2
     - A ground drop crossed the det_in strap, R2's side pads reached the other contact bar,
       and the vcas2 via stack sat on the e4 bar. Each was rerouted.
   * - TM1.b notch after C_out grew
     - The bridge was narrower than the new top plate. It is now as wide as the plate.
   * - detector dummies of two emitters
     - The tie strip fell between the emitter fingers. It now lands on the first emitter.
   * - M3.b and M4.b in the detector's middle channel
     - A diode unit's base via and the unit below's collector via, both on vbdet, sat 0.2 um
       apart. They share one pad.
   * - TM1.a at the detector's gnd_dc spine and det_in strap
     - The TopVia1 pad stood out of the spine's end, and the strap began at the middle of Ccd's
       top plate. The spine runs past the via and the strap covers the whole plate.

The route lengths from each device terminal to its pin are written by the script to
``build/layout/routes.txt``, and ``tools/routes.py`` turns them into the straps of
``spice/routes.inc`` (``make routes``). The sign-off rebuilds that file and compares it with
the committed one.

Layout of tap_frame
-------------------

tap_frame is the second drawn cell. It holds the probe pads, the ground plates, the decap sites
with their snubbers and the stage-1 feed resistor, each a separate piece with its own nets,
where ``layout/plan.py`` places them in tap_core's coordinates. The straps that join the pieces
to each other, to tap_core and to the inductor footprints belong to the floorplan, not to this
cell. ``layout/tap_frame.py`` draws it in KLayout from kit PCells, each made alone in a scratch
layout, and ``tools/frame_schematic.py`` writes its schematic, symbol and testbench from the same
plan (``make frame-schematic``), so a change to the pieces in plan.py needs both.

A site is drawn from south to north. A TopMetal2 band on the bottom net runs along the south
edge and is strapped down through TopMetal1 to one Metal5 plate under the units and the
snubber cap. Each unit's top plate goes up through a TopVia2 array to a TopMetal2 finger over
its column, and the snubber's rppd lies across the top of the site, its south bar strapped to
the snubber cap's top plate and its north bar to the TopMetal2 strip that joins the fingers and
reaches the north pin. The feed resistor is turned so that its bars run north and south, each
strapped up to its own TopMetal2 strip at the west or east edge. The one ptap1 of the cell sits
on the net sub, 12 um east of the sub pad, because the pad rules recommend 11.2 um from a pad to
any Activ (Pad.d1R).

The rppd sizes come from an ngspice operating point of one rppd (``cornerRES.lib res_typ``,
27 C) with w stepped from 20 to 100 um and l at 0.5 and 1 um:

.. list-table::
   :header-rows: 1

   * - resistor
     - w (um)
     - l (um)
     - resistance (ohm)
   * - snubber, 2 ohm
     - 100
     - 0.5
     - 2.000
   * - r_feed1, 10 ohm
     - 20
     - 0.5
     - 9.996

Even at the least length, 2 ohm needs 100 um of width, so the site box in plan.py was made to
hold the rppd across its top (``RPPD_UM``, ``site_caps`` and ``site_box``), and the resistor
box is now 12 by 24 um. r_feed1 carries 4.5 mA, 0.23 mA per um of width.

Each failure below was shown by ``signoff run signoff/tap_frame.toml --only drc,lvs``. The
fixes are in the script, except the last, which belongs to the placement in plan.py.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - failure
     - cause and fix
   * - thousands of TV1.d and TV2.a to TV2.d, and rf_out shorted to five other ports in LVS
     - The feed resistor's cut arrays were given their corners as (x1, x2, y1, y2), which filled
       a square of about 260 um with TopVia1 and TopVia2. The calls now pass (x1, y1, x2, y2).
   * - Slt.c.TM2 on every pad
     - The kit's probepad type draws no dfpad, so the deck takes its 40 um of TopMetal2 for a
       plate that needs slits. The pads use the bondpad type, the same pad with dfpad, which
       also brings the pad rules to bear.
   * - Slt.c.TM2 on every site, Slt.c.M5 on vcc_pad
     - One TopMetal2 sheet covered the units, and the 16-unit site's Metal5 ran 30.6 um wide
       above the snubber cap. The top plates now reach TopMetal2 fingers 11.8 um wide and
       5.2 um apart (TM2.bR), and Metal5 covers only the block of units, the snubber cap and the
       strip below them.
   * - Pad.fR_TM2 at the four ground pads
     - The plates ran 0.85 to 1.15 um past the pads' edges. A plate must end flush with its
       ground pad or run on for at least 7 um, which ``frame.conflicts()`` now checks.

The testbench met two traps of ngspice. It takes the net gnd for node 0, inside a subcircuit
too, so the deck ties the port gnd to 0 and does not measure that plate. An ``ac lin 2`` sweep
gave one point, so the deck sweeps ``dec 1`` from 1 to 100 GHz.

The placement in plan.py cannot be drawn yet. ``frame.conflicts()`` finds that rf_in overlaps
the plate gnd, that gnd_out_n and gnd_out_s miss the plate gnd_o, that the plate gnd runs 0.85
and 1.15 um past its ground pads, that eight pairs of sites overlap, and that rf_out, vcc,
gnd_s1 and r_feed1 overlap sites. The script prints each of them and draws the pieces anyway,
so the sign-off of the committed placement fails in DRC and LVS. The results below are from
``signoff run signoff/tap_frame.toml`` on a scratch copy of plan.py in which the nine sites
were moved to a grid of their own above y = 420 um, rf_in 20 um east, gnd_out_n and gnd_out_s
10 um east, and the plates gnd and gnd_o cut flush with their ground pads. The script, the
schematic and the testbench were the committed ones, and the run ended with SIGNOFF PASS.

The ``frame`` bench drives each site at its top net with the bottom net grounded and probes the
snubber node, which separates the units from the snubber. With v the snubber node and i the site
current at 1 GHz, the snubber cap is -re(i)/(w im(v)), and the units' capacitance is im(i)/w less
that cap times re(v). The snubber's resistance is then taken at 100 GHz.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - least 4-unit site (pF, row min 0.9)
     - 1.048
     - 1.148
     - 1.148
     - 0.948
   * - vcc_pad, 16 units (pF)
     - 4.128
     - 4.532
     - 4.531
     - 3.724
   * - snubber resistance at 100 GHz (ohm)
     - 1.81 to 1.94
     - 1.88 to 2.04
     - 1.93 to 2.09
     - 1.73 to 1.84
   * - r_feed1 (ohm)
     - 9.996
     - 10.53
     - 10.80
     - 9.513

Every 4-unit site gives the same figure, and the snubber alone (vb3) has the highest
resistance. The extraction is capacitance only: each 40 um pad has 22.3 fF to the substrate
(rf_out 21.3 fF and 1.5 fF to the plate gnd_o beside it), the plate gnd_o with its two pads
75.4 fF, gnd 76.4 fF (from the extracted netlist), gnd_s1 4.1 fF and gnd_s2 10.5 fF.
``benches/testpin.inc`` states 72 fF for the kit's default 80 um octagon, not for these pads.

Planted circuit fault hidden by the drawn core
----------------------------------------------

Cause. The first planted circuit fault left the stage-2 base stopper out of the schematic,
which ``k`` caught while the schematic was simulated. Once tap_core had its layout, every
bench simulated the extraction of the unchanged layout, so the patch moved nothing, and
rebuilding the layout from the patched netlist stopped the Magic script, which places Rb4
(``signoff run --only faults``, and ``make layout`` on a patched copy).

Fix. The fault is now a slip in the hand-written top level that the drawn core does not
hide: the three vcas2 decaps returned to the stage-1 ground tap, as if copied from the vcas1
line. K falls to 0.84 at tt and 0.25 at fast_cold (scratch ``sp`` runs on the extracted core),
so ``k`` catches it.

Probes of inner nets in the extracted core
------------------------------------------

Cause. The extracted netlist is flat, with x1.e2 named x1_e2, and signoff renames probes of
inner nets only for a cell instanced by the deck itself. The benches reach tap_core through
prism_tap (xdut.xcore), so ``op`` and ``testen`` stopped on their first inner probe and the
power, vce and sense rows were not measured.

Fix. ``op``, ``testen`` and ``kick`` probe inner nets by their extracted names
(v(xdut.xcore.x1_e2)). Every sign-off run simulates the extracted core, and a run of these
benches with ``--schematic`` would need the dotted names back.

Model of the amplifier read 1.7 dB low
--------------------------------------

The model cascades stage 1 (rf_in to the secondary's hot end b3_is) and stage 2 (b3 to rf_out)
as two-ports that the ``model`` bench measures on ``tap_amp``, the amplifier with its interstage
open and joined for DC by an ideal bias tee of the bench.

Cause. The interstage ports and the terminations of the idle half first returned to the pad
ground, so each half took in the 10 pH strap from gnd_s2 to the pad, and the cascade read 1.7 dB
below the whole amplifier at tt (``signoff sim ... model --corner tt``, first version of the
bench).

Fix. The ports return to the stage-2 ground tap, where the secondary's loop closes in the whole
amplifier, now a pin of tap_amp (gnd_s2). The model then reads 0.12 to 0.18 dB below the
transistors. A four-port of the split amplifier joined by scikit-rf gives the whole amplifier's
S21 exactly (19.480 dB both), so what is left is the paths that the two-block cascade cannot
hold, through the ground and bias between the halves (rf_in to rf_out at -19.6 dB, stage 2 back
to b3_is). The model keeps the two-block form, since that is what lets each stage carry its own
compression and noise.

Model optimistic under large signal
-----------------------------------

The model fits each stage's describing function at 60 GHz (four tone levels, 2 ns each) with the
memoryless form A_out = g1 A (1 + c3 A^2 + c5 A^4 + c7 A^6), complex so that it carries AM-PM,
and cascades the two fits for the input P1dB. A fifth-order form left 0.1 dB of error at stage
2's knee just below P1dB, and tanh, Rapp and clipped-cubic forms were worse (0.08 to 0.35 dB,
first version of the bench). Gear at 0.4 ps reads a tone's gain about 0.07 dB high and
2.5 degrees late against .sp (the error falls as the square of the step). Each stage is
normalised to its own smallest tone, so this cancels in the model, while ``compress``, which
holds a transient against .ac, carries about 0.07 dB of it in its gain drop. The IIP3 comes
from one two-tone run of each stage (59.5 and 60.5 GHz at -34 dBm each), whose third-order
products give a coefficient for each side that adds through the interstage like c3. The runs
stop at 1.5 ns and are read over the last 1 ns, which gave the coefficients within 3% of a 2 ns
read of 3 ns runs (scratch runs at tt and fast_cold).

The model is held against a transistor sweep of the whole amplifier, ``make sweep``, which runs
``prism_tap/sweep_bench.py`` on prism_tap_rf with the extracted core through ``signoff sim`` at
each corner. It runs a 60 GHz tone at nine available powers (-50 dBm as the small-signal
reference, then -25 to -13 dBm) for 5 ns each and reads the fundamental over the last ten
cycles. The input P1dB is where the gain falls 1 dB below the reference's, on the cubic through
the two levels either side of the crossing. It then runs two tones at -34 and at -28 dBm each,
held 5 ns and read over the next 2 ns by a least-squares fit of the tones, their products and
harmonics. Each third-order product is held against the tone beside it, and the IIP3 is the
lower side at -34 dBm. The sweep also runs the model at the corner, and prints both. The
sweep takes 6 to 11 CPU minutes a corner besides the model, so it is a make target and its
configuration is ``benches/sweep/sweep.toml``, which includes the sign-off configuration and
adds the bench. CI runs the configurations in ``signoff/`` only, so it never runs the sweep.

Cause. The first model read P1dB 0.2 to 1.4 dB and IIP3 0.9 to 1.9 dB above the transistors
(table below). Its stage tones ran from and into 50 ohm. We measured the stages in the whole
amplifier at tt (the sweep's tone deck, probing b3): at -22 and -18 dBm, b3 over the source EMF
falls 0.15 and 0.43 dB, while stage 1 alone falls 0.07 and 0.19 dB into stage 2's linear input
impedance (10.3 - j27.1 ohm as a series R and C). The rest is stage 2's base. Driven through
stage 1's linear output impedance (6.6 + j20.5 ohm as a series R and L), b3 itself falls 0.07
and 0.23 dB, which a fit of stage 2 against v(b3) from a 50 ohm source cannot show. The short
tones are not the cause: the whole amplifier's fundamental moves by 0.005 dB (tt) to 0.03 dB
(fast_cold) between 2.5 and 5 ns at -13 dBm, and stage tones of 5 ns moved the model's P1dB
by 0.06 dB at slow_hot. The IIP3 had a second cause. A stage's two-tone coefficient is not its
single-tone c3, because the bias network answers the 1 GHz beat differently from the steady
tone: stage 2's c3 at fast_cold is -2.9 - j4.6 from one tone (the model bench) and
-3.9 - j4.9 (lower side) and -4.9 - j5.4 (upper side) from two (scratch runs of its two-tone
deck).

Fix. Stage 1's tones are loaded by stage 2's input impedance at the corner, and stage 2's tones
drive the base route in series with the secondary, with stage 1 idle, so stage 2 sees stage 1's
own output impedance at the tone, its harmonics and the envelope, and vb3 moves under drive as
in the amplifier. Stage 2 is fitted against that drive EMF, and the cascade carries stage 1's
open-circuit voltage at the interstage. The IIP3 is taken from the two-tone runs of the
stages. The attempts, each one change with its figures:

#. Stage 1 loaded by stage 2's input, stage 2 driven through a series R and L for stage 1's
   output, the IIP3 still from c3 (``make sweep`` on the first version of the sweep). P1dB
   errors +0.18, +0.51, +0.22 and -0.15 dB at tt, slow_hot, slow_cold and fast_cold, IIP3
   errors +0.45, -0.31, +0.20 and +0.75 dB. slow_hot missed by 0.01 dB.
#. The stage tones held 5 ns (scratch run of the model's tone decks at slow_hot). P1dB
   -15.75 dBm against -15.69 dBm at 2 ns, for 277 s of CPU against 127 s. Not kept.
#. Stage 2 driven in series with the secondary (scratch runs of the model's tones at tt,
   slow_hot and fast_cold). P1dB errors +0.18, +0.33 and +0.01 dB. Kept.
#. IIP3 from a two-tone run of each stage (scratch runs at tt and fast_cold, then the sweep
   below). Within 0.5 dB at every corner, where c3 had given +0.47 dB at tt and +0.74 dB at
   fast_cold. Kept.

Results of ``make -j2 sweep`` on the code of commit ae5171f, every figure from the extracted
core. The first model's figures are those of its ``model`` bench in the CI run at commit
e3920da. Each error is the model's figure less the transistors'.

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB, transistors (dBm)
     - P1dB, first model (dBm)
     - P1dB, model (dBm)
     - P1dB error (dB)
     - IIP3, transistors (dBm)
     - IIP3, first model (dBm)
     - IIP3, model (dBm)
     - IIP3 error (dB)
   * - tt
     - -18.06
     - -17.21
     - -17.88
     - +0.18
     - -8.60
     - -6.75
     - -8.61
     - -0.01
   * - slow_hot
     - -16.19
     - -14.82
     - -15.87
     - +0.33
     - -6.72
     - -5.76
     - -6.81
     - -0.09
   * - slow_cold
     - -18.08
     - -17.20
     - -17.81
     - +0.27
     - -8.54
     - -6.70
     - -8.57
     - -0.03
   * - fast_cold
     - -19.43
     - -19.20
     - -19.42
     - +0.01
     - -9.00
     - -7.57
     - -9.46
     - -0.46

Every corner now agrees within 0.5 dB on P1dB and 1 dB on IIP3. On both the transistors and
the model the lower side's IIP3 is the higher one, by 0.08 to 0.50 dB on the transistors and
0.34 to 0.68 dB on the model. Note that the transistors'
IIP3 at fast_cold depends on the level at which it is read: -9.40 dBm at -40 dBm per tone
(a scratch run of the sweep's deck), -9.00 dBm at -34 dBm and -9.97 dBm at -28 dBm, where the
products rise 3.3 dB per dB. The model reads its products at -34 dBm, the level of the figure
it is held against. At the other corners the two levels agree within 0.3 dB.

The planted model fault
-----------------------

The circuit fault that the model must catch was looked for among slips in ``tap_amp.spice``, with
``compress`` at fast_cold on the extracted core as the quick check (scratch copies of the
project). L_out given L_c2's value raised S21 to 24.7 dB but left the gain drop at -22 dBm at
0.42 dB. vcas1 and vcas2 swapped on the core's instance line gave 0.65 dB at fast_cold and
0.30 dB at slow_hot, and the core's vcas2 pin strapped to vcc gave 0.44 dB. The design holds
each of these, so none makes a fault that a row catches.

The fault kept is the cold end of the interstage secondary wired to vb1 instead of vb3, as if
the two bias nets were swapped at the transformer. Stage 2 then takes its base bias from the
stage-1 replica, which has no emitter degeneration, and Q3 falls to 4.1 mA at tt against 9.1 mA
(``op``). The gain drop at -22 dBm is 2.0 dB at fast_cold, and the model puts the input P1dB at
-25.97 dBm there, so ``p1db`` catches it (``signoff sim ... model --corner fast_cold`` on a
patched copy at commit ae5171f). Its IIP3 (-16.98 dBm) and model_s21 (0.55 dB) miss as well.

tap_ctrl in the transient: one analysis a run
---------------------------------------------

Cause. ngspice's d_cosim serves Icarus for one analysis only. In scratch decks with a small
counter, a second transient after the first hung, an .ac after a transient crashed ngspice,
and after an operating point every later analysis ran with the co-simulator's inputs and
outputs gone (``mismatched XSPICE/co-simulator input counts: 5/0``). The first ``infer`` deck
through tap_ctrl ran its transient twice for the same reason (a ``.tran`` line beside a ``run``)
and the second stopped on timestep too small.

Fix. ``infer`` is a command bench of two decks. ``infer_ac.sp`` holds the enables statically and
gives S21 at 60 GHz and the pin's time constant. ``infer.sp`` is a single transient in which the
tester resets tap_ctrl, selects dm, then det, and turns the -35 dBm tone on, each reading held
for five pin time constants. The RF-off readings come from that transient now, with tap_ctrl
selecting, and the post refuses any reading taken while the wrong gate, or a second gate, is on.
``mode`` is one transient as well, with the tester's relay putting the 1.0 V force channel on
the pin for the current readings. Note also that d_cosim puts the first node of a bridge list on
the top bit of the Verilog vector, so the lists in ``prism_tap.spice`` run from sel1 down to
clk.

First reading of the infer transient not settled
------------------------------------------------

Cause. With every reading held for five pin time constants, dm, the first, came to the pin from
0 V, a step of about 1.1 V, and kept 0.06 to 3.6 mV of it (3.6 mV at slow_cold), found by
comparing the RF-off dm and det readings of the run of ``make signoff`` at commit 4186837. The
bench takes V_dm with the tone from the RF-off reading, so the inferred gain did not see it.

Fix. dm is held for ten time constants (50 uV of the step left). At slow_cold the RF-off dm and
det readings are now equal to 0.1 mV (``signoff sim ... infer --corner slow_cold``), for no
measurable CPU time, since that part of the transient runs coarse.

CPU time of the transient through tap_ctrl
-------------------------------------------

Cause. XSPICE lowers trtol to 1 for its A devices, so the RF-on part of ``infer`` took more steps
than the fixed 0.4 ps step of the static deck. On the infer deck at tt with the tone delayed by
40 ns (scratch runs from the sign-off's run folder): fixed 0.4 ps, det_on 1.07420 V in 98 s;
tmax 20 ps and trtol 1, 1.07417 V in 185 s; trtol 7, 1.07480 V in 108 s, 0.6 mV off, about
0.13 dB of inferred gain; a zero-valued source with a breakpoint every 0.4 ps to hold the step,
1.07457 V in 425 s.

Fix. ``xtrtol=2`` with tmax 20 ps: det_on 1.07422 V in 164 s. The RF-off part runs coarse, and
the whole ``infer`` run took 6.5 CPU minutes at slow_cold, the corner with the slowest pin
(``signoff sim ... infer --corner slow_cold``, at commit 63b8a98, gain error 0.30 dB).

tap_ctrl's output stage counted as a schematic
----------------------------------------------

Cause. Each enable flop of tap_ctrl drives its level shifter through the kit's sg13g2_buf_2 at
transistor level. signoff supplied that cell from the kit's SPICE and then judged every row
of the ``mode`` bench "met on the schematic".

Fix. A ``[[cell]]`` entry for sg13g2_buf_2 with the kit's SPICE as schematic and
``parasitics = "c"``, so the sign-off simulates the cell as the kit draws it, extracted. The
``infer`` command lists it in its cells beside tap_core.

Logic flow
----------

tap_ctrl runs through the kit's stock OpenROAD flow (``tools/flow_bench.py``, ``make flow``) at
slow and fast corners with a 5% derate. Four points needed care. The stock ``make drc`` reports
15 density errors on the bare 150 um block, since the chip-wide density rules (Activ, GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2) need fill that the stock flow does not place. The
flow script therefore runs the same deck (``sg13g2_minimal.lydrc``) with its density rules off
and leaves density to the chip's fill and DRC, so density is not checked here. The platform's
copies of the Liberty files are an older revision (0.1.3) than the kit's (0.1.4), so the
configuration uses the kit's for every corner and for synthesis. The platform finds ABC's
clock period by searching the SDC for ``set clk_period N``, so the SDC keeps that exact line.
SDC_FILE is unset in the clock-tree step, so the configuration passes the path to the post-tree
script under its own name. In the testbench, ``before`` is a SystemVerilog keyword, which
iverilog rejects as a variable name.

CPU time of the benches
-----------------------

User CPU seconds of one run of each bench on the extracted core (fingers merged), one thread
each, eight at a time on this machine. The deck benches were rerun from the sign-off's run
folders with ``/usr/bin/time`` at commit e1d044e and are unchanged since. ``infer`` and ``model``
print their own ngspice time (``cpu_s``); ``infer`` at tt is the range of its 12 mismatch samples
in the run of ``make signoff`` at commit 4186837, and its corners and ``mode`` are from
``signoff sim`` runs at commits 63b8a98 to 720f217, between which the circuit did not change.
``model`` is from ``signoff sim`` runs at commit ae5171f, one at a time except tt, which ran
beside a second model run. The first schematic's figures are kept for comparison; its
``op`` then ran four 1.2 ns transients at 0.2 ps.

.. list-table::
   :header-rows: 1

   * - bench
     - tt (s)
     - slow_hot (s)
     - other corners (s)
     - first schematic, tt (s)
   * - sp
     - 0.5
     - 0.7
     -
     - 0.4
   * - noise
     - (not run at tt)
     - 0.5
     -
     - (not run at tt)
   * - op
     - 14.0
     - 14.6
     -
     - 45.7
   * - dethead (at commit bfbf75c)
     - 0.7
     - 1.8
     -
     - (no bench)
   * - infer (small-signal deck and the transient through tap_ctrl)
     - 167 to 233
     - 209
     - 383 slow_cold, 166 fast_cold
     - 76.6
   * - testen
     - 1.1
     - 1.6
     -
     - 0.7
   * - compress
     - 27.6
     - 26.3
     -
     - (no bench)
   * - kick
     - 3.2
     - 3.5
     -
     - 3.9
   * - passives
     - 0.2
     - 0.2
     -
     - 0.3
   * - mode
     - 29
     -
     - 34 slow_cold
     - (no bench)
   * - model
     - 147
     - 131
     - 182 slow_cold, 161 fast_cold
     - (no bench)
   * - logic (no corners)
     - under 1
     -
     -
     - (no bench)
   * - flow (no corners, 54 s of wall time on 2 cores)
     - 64
     -
     -
     - (no bench)

With the detector of commit bfbf75c, ``infer`` took 211 to 273 s at tt over its nominal run and
12 samples and 312 s at slow_hot (``signoff sim ... infer --corner C``), since its loaded pin now
has a time constant of 3.7 to 4.3 ns at tt and 5.0 ns at slow_hot.

Most of a run is now the 16 ``infer`` runs, about 55 CPU minutes, because the transient through
tap_ctrl runs under the lower step tolerance that XSPICE sets and must first wait out tap_ctrl's
reset and two selections. Then come the four ``model`` runs (10 CPU minutes), the three faults
(the model fault reruns ``model`` at four corners), ``compress`` and the 28 ``sp`` runs. DRC,
LVS and extraction of tap_core take about 15 s. ``make signoff`` (both configurations, with the
netlists and layout already built) took 14 min 36 s of wall time and 79 CPU minutes at commit
4186837, and the slowest single run, ``infer`` at slow_cold, sets about 6.5 minutes of it. The
whole CI run from a clean clone with an empty HOME (``.ci/run`` at commit ecbce5d, from the
installs to the pending list) took 16 min 12 s of wall time and 86.6 CPU minutes on 8 cores,
against 5 min 10 s and 33.5 CPU minutes before the model, tap_ctrl and the mode bench. The
stage-2 series drive and the two-tone runs added about 25 s to each ``model`` run, so the model
fault now costs about 10 CPU minutes as well. Those runs and the whole CI run were not repeated
since.

The large-signal sweep is outside CI. Its transistor runs took 396, 338, 536 and 662 CPU seconds
at tt, slow_hot, slow_cold and fast_cold, besides the model run inside each (``make -j2 sweep``
at commit ae5171f).

Crossings outside the sign-off corners
--------------------------------------

Before the corners count as closed, ``sp``, ``op`` and ``compress`` were run once at the
crossings that the specification's ranges allow and the locked corners do not hold. The runs
were scratch ngspice runs of the project's decks on the schematic netlists with the kit's
corner libraries, outside CI and not kept in the project. Every figure holds its row, so no
case was added. The first schematic's crossings (``sp`` and ``op`` only) held as well.

.. list-table::
   :header-rows: 1

   * - crossing
     - S21 (dB)
     - ripple (dB)
     - S11 (dB)
     - K min
     - Vce max (V)
     - power (mW)
     - gain drop (dB)
   * - ss, wcs, 2.1 V, -40 C
     - 19.6
     - 0.46
     - -11.0
     - 3.33
     - 1.35
     - 36.9
     - 0.57
   * - ff, bcs, 1.9 V, 85 C
     - 20.6
     - 1.21
     - -12.4
     - 2.32
     - 1.25
     - 39.2
     - 0.54
   * - tt, cap wcs with hbt bcs, 2.0 V, 27 C
     - 21.3
     - 1.49
     - -10.3
     - 2.25
     - 1.35
     - 38.4
     - 0.63
   * - tt, cap bcs with hbt wcs, 2.0 V, 27 C
     - 18.3
     - 0.55
     - -13.0
     - 3.88
     - 1.25
     - 37.7
     - 0.50

Power at the ff, 1.9 V, 85 C crossing is not judged (the power row holds at tt); it is listed
because it is the highest here.

Floorplan ground returns
------------------------

The floorplan (``layout/plan.py``, drawn by ``layout/floorplan.py``) places tap_core and tap_frame
with the RF pad groups at the outer pad positions, reserves the four inductor footprints and
draws 46 straps. Each strap is drawn as listed through its via points on one metal; the maze
router (``layout/router.py``) serves only straps listed without via points, and the floorplan's
check then rejects any strap that touches tap_core's metal away from its ends, another net's
strap on its metal, a footprint or another net's frame piece. ``tools/straps.py`` turns the drawn
lengths and widths into ``spice/straps.inc`` and ``spice/strap_net.inc`` (``make straps``), so no
strap value in tap_amp is written by hand. tap_frame as drawn from the same plan ends SIGNOFF PASS
on ``signoff/tap_frame.toml`` (DRC, LVS, and its site row).

Design failures met on the way, with their fixes:

- The rf_in and rf_out pads overlapped their ground plates by 1 um, which would have shorted
  them in tap_frame. Fix: rf_in to (-120, 130.85) and rf_out to (320, 196).
- The feed resistor r_feed1 changed from rppd to rsil (2 ohm in rppd would be 100 um wide), and
  the strap stack drawn for a short rppd landed on the rsil's body: DRC M5.c1 and an LVS open at
  both ends. Fix: the stack is now placed from each contact bar's outer edge outward, in a 24 um
  box.
- The router at a 2 um grid found no path for 15 straps, at about 26 s a pass. Fix: every strap
  near the core lists its via points and is drawn as listed; the geometric check decides.
- The first e1 and gs2 straps started at the pin labels and ran over the pins' own metal, which
  counted the comb as strap (16.4 pH for e1). Fix: both start at the edge of their pin's metal,
  and the gnd_s1 and gnd_s2 plates are drawn up to the TopMetal2 that is free beside the pins
  (e1 2.2 pH, gs2 1.5 pH).
- The robust bench read a case line that an ngspice note had split ("dNote: Starting dynamic
  gmin stepping ... elta = 4.6"). Fix: notes are taken out of the log before the cases are read,
  with a test.

The failure, mended in the next entry (Ground planes beside the stage taps). With these drawn
straps the amplifier did not work. The straps that return each
stage to its pad ground are long because the stage taps sit deep inside tap_core and the pad
grounds sit at the outer pad positions: gs1 (gnd_s1 to the input pad ground) 102.1 pH, gs2_o
(gnd_s2 to the output pad ground) 97.8 pH, the join between the two pad grounds 214.5 pH, gdc
72.2 pH. At 60 GHz 100 pH is 38 ohm. An AC run of the ``sp`` deck at tt (scratch, outside CI)
puts gnd_s1 at 0.64 of the rf_in pad's swing, so stage 1 works against its own ground.

Attempts and figures (``sp`` bench at tt on the extracted core with the straps from the drawing,
``signoff sim signoff/prism_tap.toml sp --corner tt``, except where said):

1. As drawn: S21 -22.9 dB, S11 -1.5 dB, K -0.60, |Delta| 1.28.
2. Ground taps opened up (the e1 and gs2 fix above): S21 -25.0 dB, K -0.82, |Delta| 4.6. The
   long returns dominate.
3. Network search over the inductor models on the floorplan's netlist
   (``tools/size_network.py --inductors-only --core build/extracted/tap_core_merged.spice
   --iterations 60 --no-write``, its own decks, 60 Nelder-Mead steps): cost from 1843 to 1513,
   S21 -4.9 dB and K -0.35 at tt, K 0.54 at slow_hot. No inductor set recovers the gain.

Analysis. The same tt deck with every ground-kind strap scaled (scratch runs, outside CI):
x0.3 gives S21 -3.4 dB and K 0.17; x0.2 gives 7.2 dB and K 1.14; x0.1 gives 15.2 dB and K 1.18;
x0.05 gives 20.4 dB and K 1.63, with S11 and ripple still off until the network is searched
again. The ground returns must come down about tenfold, to a few pH each. Widening them cannot
do it: a 40 um TopMetal2 strap has about 0.26 pH/um against 0.44 pH/um at 14 um, and the exits
from the taps are boxed in by tap_core's own metal (gnd_s1 leaves upward through a gap about
12 um wide and 37 um long before it clears the core). The next floorplan step is therefore
structural: the RF pad groups and a ground plane beside the stage taps, which means moving
tap_core's ground taps to its edge, as the plan's pin moves ask. The rows that followed from this
stood in signoff/pending with these figures until that floorplan was drawn.

Other benches on the floorplan's netlist at tt (one run each): ``op`` power 37.8 mW, Vce max
1.27 V, sense error 0.09 %; ``dethead`` least 0.36 V over the 12 samples; ``mode`` every row met;
``kick`` ring -48.5 dB; ``compress`` gain drop -1.48 dB (expansion). The ``mode`` bench at
fast_cold ran for more than 24 CPU minutes without ending on the unstable amplifier, and the
whole sign-off of prism_tap was stopped there; its CPU time and the wall time of a whole CI run
on the floorplan's netlist are not measured yet.

One CI run from a clean clone with an empty HOME at commit d1a23b1 took 38 min 52 s of wall time
and 80 CPU minutes on 8 cores, over the 30-minute budget: the ``mode`` bench at fast_cold ran
into the sign-off's 30-minute time-out on the unstable amplifier. tap_core and tap_frame ended
SIGNOFF PASS; prism_tap ended SIGNOFF FAIL. The failures were the open rows of signoff/pending
and the seven mode rows at fast_cold (time-out), and in that clone infer_tran could not open the
cosim image because its path reached ngspice in lower case. The time-out went with the unstable
amplifier; the lower-cased path stays on signoff/pending.

Ground planes beside the stage taps
-----------------------------------

The floorplan now has a Metal3 ground plane under each stage's taps (gnd_s1, gnd_s2) beside the
pad grounds of the two RF groups (gnd, gnd_o), each plane slit where it is wider than 30 um.
tap_core was re-arranged so that stage 1 sits west of the transformer's footprint and its taps
and stage 2's spine face the planes; stage 1 gained a local bypass of Q2's base (Cb2, vcas1 to
vcc_s1). The decap sites stand on the planes. The ground returns came down about eightyfold:
gs1 102.1 to 1.1 pH, gs2_o 97.8 to 1.2 pH, the join between the pad grounds 214.5 to 1.4 pH,
gdc 72.2 to 6.5 pH. tap_frame as drawn from this plan ends SIGNOFF PASS on
``signoff/tap_frame.toml`` and tap_core on ``signoff/tap_core.toml`` (both run in the work tree).

Failures met on the way, with their fixes:

- Oscillation near 33 GHz at fast_cold with the first floorplan, which overstressed the
  cascodes. Cause: the long ground returns of the previous entry. A 2 mA, 2 ps kick into rf_in
  with the RF off grew into a limit cycle within about 1 ns, and the ``op`` bench (0.6 ns of
  transient from the operating point) and the ``kick`` bench (1.5 ns, no collector-emitter
  reading) both ended before it. The new ``swing`` bench runs the kick for 6 ns at every corner
  with the benches' supply feed (0.5 nH and 0.2 ohm) and holds the largest HBT
  collector-emitter voltage in the row ``vce_kick``. On the first floorplan it read 1.905 V at
  fast_cold, on stage 1's cascode Q2 (1.269 V at tt). Fix: the planes above. On this floorplan
  the kick decays at every corner, and ``vce_kick`` reads 1.272 V at tt, 1.194 V at slow_hot,
  1.316 V at slow_cold and 1.359 V at fast_cold.
- The network search disagreed with the ``sp`` bench (fast_cold S21 22.3 against 20.7 dB, K
  0.98 against 0.75, S11 -6.6 against -3.8 dB). Cause: the search simulated tap_frame's
  schematic, and the bench its extraction, whose probe pads carry about 21 fF each to the
  substrate. Fix: ``make size-extracted`` passes the extracted frame too, and the search around
  the drawn core and frame works to the specification's limits with the margin kept for the
  strap estimates, the feed and mismatch (``DRAWN_TARGETS`` in ``tools/size_network.py``).
- S21 swung by 4 dB with the substrate strap's estimate (slow_hot, scratch runs of the search's
  deck, outside CI): 12.8 dB as drawn (14.4 pH), 10.6 dB at 0.7 times, 14.7 dB at 1.5 times.
  Cause: the core's capacitance to the substrate, mostly from the cascodes' collector and emitter nets,
  resonates with the one strap from the sub pad near the band, so stage 2's output rides on the
  substrate back to the input. Fix: the sub strap is as wide as its pad and starts at the pad's
  edge, 5.1 pH, which puts that resonance well above the band (the test strap now turns beside it).
- The secondary and the detector's input were held back by their straps: xfmr_s2 47.9 pH and b3
  27.6 pH in series with a 47 pH secondary, and det_in 74.3 pH of 2 um strap. Each at half its
  length gave 0.8 to 1.6 dB more S21 at slow_hot. Fix: the transformer moved 12 um east, its
  cold-end strap runs straight down to the vb3 site, and det_in is 8 um wide beside vcc_s2, which
  moved to TopMetal1: xfmr_s2 31.2 pH, b3 20.6 pH, det_in 49.5 pH.
- Ringing at 2.6 GHz after a kick on vcc: ``ring`` -21.2 dB at tt (limit -40 dB), at c1, e4 and
  vcas2 at every corner. Cause: the 16 undamped units of the pad's decap (about 4 pF) resonated
  with the 0.5 nH feed, near 35 ohm at vcc, and the 2 ohm snubber beside them hardly damped it.
  Fix: the pad's decap is one 66 um MIM block behind 10 ohm, about the tank's sqrt(L/C):
  ``ring`` -65.7 dB at tt, -62.3 dB at slow_hot, -63.8 dB at slow_cold, -64.2 dB at fast_cold.
- DRC of tap_frame on the way: Via3 arrays of two landings overlapping, TopMetal1 and TopVia2
  of a landing's stack too close to a pad (trimmed 2.5 um off the pad), Metal3 plane edges and
  slits against the pad rules, slit rules on Metal3 and Metal4 at the ground sites, a plane
  running under a snubber resistor (now left out there), and a 10 ohm snubber resistor too long
  for its band (now 2 um wide and 1.58 um long).
- A sliver of a Metal3 slit in tap_frame: 0.5 um by 18 um at (-153.5, 337.75), a space under
  the 0.6 um that Mn.f asks beside metal wider than 10 um over a run of more than 10 um. The
  kit's deck as run here (``run_drc.py``, main and maximal sets, density off) and the sign-off's
  DRC reported none; a check of the rules on a clean checkout reported it. Cause: where a
  snubber's cutout or a plane's slit-free edge crossed a slit, the part of it left inside the
  plane was cut all the same, however thin. Fix: each part of a cut less than a slit (3 um)
  across is left out, and a slit cut short along its length stays, which keeps Slt.c met; the
  frame has no slit under 3 um across now, and ``signoff/tap_frame.toml`` ends SIGNOFF PASS
  (work tree).
- The planted fault that swapped the two stage planes at the frame instance no longer breaks
  ``k``: with the planes joined by 1.4 pH it left K at 5.0 or more at every corner. Its
  successor wires the output coil's cold end to the stage-2 supply pin in place of its decap
  site, which takes K to 0.65 at tt and -0.30 at fast_cold (``sp`` in a patched copy).
- The committed route straps of tap_core (``spice/routes.inc``) were from before its
  re-arrangement (route_rf_in 1.6 against 1.1 pH as drawn, route_out 1.5 against 1.3 pH,
  route_c2 6.5 against 6.6 pH). The sign-off's comparison with the drawn routes failed in a CI
  run from a clean clone, which was stopped there. Fix: ``make routes``. The bench figures at
  the end of this entry are with the drawn routes, the scratch and fault runs in this list with
  the old ones.
- The planted fault that biases stage 2 from the vb1 site no longer breaks ``p1db``: Q3 runs at
  4.1 instead of 9.1 mA, and the gain falls faster than the output compression point, so the
  input P1dB rose to -15.1 dBm at fast_cold. It breaks ``s21`` instead (9.8 dB at slow_hot) and
  is now aimed at that row.

The search around the drawn core and frame (``make size-extracted``, run five times as the
straps above changed, 100 to 150 Nelder-Mead steps each from the values before; the last, with
S21 held to at least 14 dB at slow_hot, went from cost 1.42 to -0.44) set L_in 25.2 pH, L_p
122.8 pH, L_s 48.6 pH, k 0.5, L_c2 21.6 pH and L_out 20.5 pH. The floorplan was redrawn with them
and the straps regenerated, which moved b3 and xfmr_s2 by 0.1 pH. With them (``signoff sim`` of
each bench at each corner in the work tree, extracted core and frame): S21 at 60 GHz 17.9 dB at
tt, 13.7 dB at slow_hot, 16.9 dB at slow_cold and 21.3 dB at fast_cold, 12.38 dB in the worst
slow_hot mismatch sample; ripple at most 2.64 dB; S11 at most -7.85 dB; NF 6.40 dB at slow_hot;
K at least 3.26 (fast_cold), 1.76 over the strap and feed cases of ``robust`` and 1.24 over its
fast_cold samples; power 38.4 mW at tt; Vce at most 1.41 V at fast_cold.

Open on this floorplan (``signoff sim`` runs of each bench at each corner in the work tree, on
the extracted core and frame; the CI run's figures are in the README and the datasheet):

- ``model_s21``: the model reads 0.84 dB below the transistors at fast_cold (0.46 dB at tt). Cause
  (scratch ``model`` runs at fast_cold in patched copies, outside CI): the stages are measured
  apart, so the model misses stage 2's output current returning under stage 1 through the
  joins of the planes. With gs1, join and gs2_o at 0.1 times the error is 0.25 dB, with the
  substrate strap at 0.1 times 0.66 dB, with gdc or gs2 alone at 0.1 times no better. Those
  joins are already 1.1 to 1.4 pH, so the next step is in the model's split, not the layout.
- Not a row: ``infer``'s mismatch samples at slow_hot (``signoff sim ... infer --corner
  slow_hot``; the sign-off takes the samples of ``infer_mismatch`` at tt, where they hold at
  0.19 dB at most). Sample 5 stops on the tester procedure's guard, the tone moving dm by 52 uV,
  0.108 dB of gain against 0.1 dB (0.088 dB in the nominal run): the detector sees less tone at
  slow_hot's 13.7 dB of S21 than at the 16 dB before the floorplan. Sample 1 stops because
  ngspice warns of a singular matrix at vcas2_c in the operating point of ``infer_ac`` before
  gmin stepping converges, and the bench's runner counts that warning as a failed run. vcas2
  has no decap site outside tap_core now, only the local bypass at Q4.

``swing`` takes about 20 s of wall time a corner (``signoff sim``, one ngspice run). A CI run from
a clean clone with an empty HOME, with this floorplan and an infer_mismatch row still on the
pending list, took 9 min 53 s of wall time: tap_core and tap_frame ended SIGNOFF PASS, every
planted fault was caught, and prism_tap ended SIGNOFF FAIL only because nothing failed under
that pending row (the mismatch samples are taken at tt, where the row holds), which is now
removed. The CI run at commit 6823360, from a clean clone with an empty HOME, then took 9 min
31 s of wall time and ended SIGNOFF OPEN for prism_tap with model_s21 the one unmet row; the
README's table and the datasheet are written from it.
