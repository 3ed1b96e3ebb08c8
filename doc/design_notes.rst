Design notes
============

Each entry is a failure met while building the first schematic, with its cause and its fix.
Figures name the run that made them. Every figure here is from the schematic (transistors with
junction areas and estimated wire loads, passives as models); nothing is drawn yet. The MOS
junction areas are the kit's own: its sg13_lv and sg13_hv subcircuits compute as, ad, ps and pd
from w and ng when as is left at zero, so the schematics leave them out. Long nets carry the
kit's cparasitic wire loads.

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
C_out, L_out and the two damping resistors; a Nelder-Mead search over the ``sp`` and ``noise``
decks at tt, slow_hot and fast_cold, run by hand and not kept in the project) now also holds the
noise figure at slow_hot under 6 dB. It gives 5.85 dB at slow_hot with S11 still under -10 dB.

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
   fast_cold is left to the model (pending).

Detector reads u low against the base amplitude
-----------------------------------------------

Cause. The block bench ``benches/blocks/testpath.sp`` drives det_in with a known 60 GHz
amplitude and compares the u that the ratio readout gives with the u of the amplitude at Qd's
base. At tt the ratio gives 0.75 of it (0.76 at fast_cold, 0.73 at slow_hot, 0.67 at
slow_cold). Most of the loss is Qd's emitter resistance (28.5 ohm at 100 uA) and the rest is
its collector-voltage dependence. A lone npn13G2 driven at its base gives 0.63 of the ideal
I0(u) - 1 for the same reason.

Fix. The tester's constant is the effective coupling from rf_out to an ideal square-law
junction, taken from the whole amplifier at tt (``infer`` at tt): the cap divider's 0.239
times the detector's own factor. What is left over the corners is printed by ``infer`` as
``gain_error_db``. Halving Id0 would halve the emitter-resistance loss, but it doubles the load
resistance and the test-pin settling time, which the 15 ns transient cannot afford.

Test-pin settling inside the 15 ns transient
--------------------------------------------

Cause. The test pin is the detector's 9 kohm load behind a transmission gate into the pin and
meter capacitance, a time constant of about 2.1 ns. Reading det first and dm second inside one
15 ns transient left each reading 1 to 2 mV short of its final value, against a det step of
about 40 mV at -35 dBm.

Fix. ``infer`` selects dm from the operating point, where it is already settled, reads it at
0.9 to 1.4 ns, then selects det after a break-before-make gap and reads it at 14.4 to 14.9 ns,
more than six time constants later. The RF-off run reads the same way.

CPU time of the benches
-----------------------

User CPU seconds of one ngspice run of each bench deck, as the sign-off wrote it, rerun alone
with ``/usr/bin/time`` on this machine (8 cores, one thread a run). ``op`` was then shortened
from four 1.2 ns transients at 0.2 ps to four 0.6 ns transients at 0.4 ps, which left its
largest Vce at fast_cold unchanged (1.470 V) and took it from 45 s to 30 s (``signoff sim ...
op --corner fast_cold``). The whole sign-off run took 21 to 25 CPU minutes and 3 to 4 minutes of wall
time in CI, most of it in the 16 ``infer`` runs (one at each corner and 12 mismatch samples at
tt).

.. list-table::
   :header-rows: 1

   * - bench
     - tt (s)
     - slow_hot (s)
   * - sp
     - 0.4
     - 0.9
   * - noise
     - (not run at tt)
     - 0.7
   * - op (before shortening)
     - 45.7
     - 41.7
   * - infer
     - 76.6
     - 79.0
   * - testen
     - 0.7
     - 1.6
   * - kick
     - 3.9
     - 4.2
   * - passives
     - 0.3
     - 0.3

Crossings outside the sign-off corners
--------------------------------------

Before the corners count as closed, ``sp`` and ``op`` were run once at crossings that the
specification's ranges allow but the locked corners do not hold, with a scratch configuration
of the same cells and benches (``signoff sim`` at each corner, not kept in the project). Every
figure held.

.. list-table::
   :header-rows: 1

   * - crossing
     - S21 (dB)
     - ripple (dB)
     - S11 (dB)
     - K min
     - Vce max (V)
     - power (mW)
   * - ff, bcs, 1.9 V, 85 C
     - 23.4
     - 0.54
     - -11.9
     - 2.61
     - 1.25
     - 39.6
   * - tt, cap wcs with hbt bcs, 2.0 V, 27 C
     - 25.7
     - 0.36
     - -10.4
     - 1.92
     - 1.37
     - 35.3
   * - tt, cap bcs with hbt wcs, 2.0 V, 27 C
     - 16.8
     - 0.63
     - -13.5
     - 4.53
     - (not run)
     - (not run)
   * - ss, wcs, 2.1 V, -40 C
     - 19.7
     - 0.50
     - -12.3
     - 3.37
     - 1.32
     - 29.0
