Design review
=============

The plan was reviewed twice before design work. The first review found R1 to R9 and the second
found S1 to S4, both by working cases by hand from the plan and the specification, with nothing
simulated. The first schematic was then read cell by cell with its benches and a few scratch
runs (M1 to M4), and the revised plan was reviewed again by hand (V1 to V5). Each row names the
fix and the run that now covers the case. A case whose part is not built yet is on the pending
list of the sign-off (``signoff/pending``) and says so here; none is left.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An idle current-sense npn steered to vcc sees 1.85 to 2.05 V, above the 1.5 V row.
     - high
     - One emitter of sense beside Q1 and beside Q3, sharing base and ground tap. Its collector
       always sits on a diode-connected sg13_hv pmos, so it holds about 1.0 V in every state.
       Only the mirror output is switched.
     - ``op``: ``vce_max_v`` over every HBT with sel at 0, 1, 2 and 3, every corner
   * - R2
     - An hv pmos with its n-well on ``sub`` forward-biases the well by the whole supply.
     - high
     - Every sg13_hv pmos body is on vcc. nmos bodies and npn substrate pins are on ``sub``.
     - ``op``: ``power_mw`` at tt; LVS of tap_core (``signoff run signoff/tap_core.toml``)
   * - R3
     - Detector pair mismatch (about 14% sigma) is a gain error of 1.0 to 1.4 dB.
     - high
     - The tester takes the ratio of the det and dm drops, RF on over RF off, which cancels the
       loads, the bias and the pair's area mismatch.
     - ``tests/test_tester.py`` (pair ratio 0.8 and 1.25 in both orders); ``infer_mismatch``
   * - R4
     - S21 falls by 4.5 to 5 dB from tt to slow_hot, and fast_cold gains 4 to 8 dB.
     - high
     - The tt schematic aims at 19 dB. Stability is judged at fast_cold.
     - ``sp`` at every corner
   * - R5
     - A 4.5 mA output stage compresses near -25 dBm input at fast_cold.
     - high
     - The output stage runs at 9 mA (twelve Q3 units and two 6-emitter Q4 devices), from a
       bias that does not fall at cold, with emitter degeneration and the 50 ohm load as the
       only real part of its load line.
     - ``compress`` at every corner on the extracted core; ``p1db`` from the model, every corner
   * - R6
     - The RF swing lifts the top cascode over 1.5 V at fast_cold.
     - high
     - The cascode bases follow vcc (vcas1 at vcc - 0.15 V, vcas2 at vcc - 50 mV). Stage 2 feeds
       its supply tap through 16 ohm, so Q4 sits near 0.8 V, and the output network holds the
       load line at c2 near 50 ohm. The largest Vce is 1.38 V at fast_cold on the extracted core.
     - ``op``: ``vce_max_v`` with a -22 dBm tone, every corner
   * - R7
     - Stagger tuning set at tt alone gives 3.1 dB ripple under a common 6% shift.
     - medium
     - The networks are sized by ``tools/size_network.py`` against the four corners together,
       with damping across the interstage primary only; the crossings of the capacitor and HBT
       corners were run once before layout (design notes).
     - ``sp``: ``ripple_db`` at every corner, extracted
   * - R8
     - Stepping tap_ctrl through four readings at 0.4 ps costs 4 to 7 CPU minutes a run.
     - medium
     - ``infer`` runs one transient in which tap_ctrl selects dm, then det, before the tone comes
       on; the RF-off part runs at a coarse step, and only the RF-on part of five pin time
       constants runs fine. Planted circuit faults aim at ``sp`` and the model. The extracted core
       is simulated with its MOS fingers merged.
     - CPU time of each bench in the design notes
   * - R9
     - An .sp analysis has no clock, so an enabled run could equal a disabled one.
     - medium
     - ``testen`` drives the level shifter inputs directly and fails unless the det gate is at
       vcc and the other two at 0.
     - ``testen`` at every corner
   * - S1
     - The RF rows are judged on the schematic only, so wiring capacitance at b3 and c2 could
       detune both tanks unseen.
     - high
     - tap_core is drawn, passes DRC and LVS, and every bench runs its extraction inside the
       inductor, decap and ground models, with the route straps from the drawn lengths.
     - every row of ``signoff run signoff/prism_tap.toml``; ``signoff run signoff/tap_core.toml``
   * - S2
     - At fast_cold the output stage cannot deliver the power for -22 dBm input P1dB within
       1.5 V of Vce.
     - high
     - The stage-2 feed resistor, vcas2 at vcc - 50 mV and a load line near 50 ohm give Q4 about
       0.7 V of swing under 1.5 V. The gain at -22 dBm is within 0.4 dB of S21 at every corner
       on the extracted core, and the model puts the input P1dB at -19.2 dBm at fast_cold.
     - ``op`` (Vce under the tone), ``compress``; ``p1db`` (model), every corner
   * - S3
     - K and delta can pass while an inner node oscillates, hidden behind the cascodes.
     - high
     - A ``kick`` bench kicks every port (supply, substrate, reference, both RF ports) with the
       RF off and requires the ringing to fall by 40 dB within 1.3 ns, at a 0.5 ps step.
     - ``ring`` row, every corner
   * - S4
     - No figure covers the current sense, and no bench runs tap_ctrl into the mux.
     - medium
     - ``op`` reads the sense current with the test pin forced to 1.0 V and holds it to
       (Ic1 + Ic3)/100 within 10%. The ``mode`` bench runs tap_ctrl in Icarus through d_cosim
       into tap_core, steps sel through 0, 1, 2, 3 and back with the RF off, and holds the
       sense current, det and dm at the pin, the idle pin current, and the gap between two
       selections; ``infer`` also selects through tap_ctrl.
     - ``sense`` row; ``mode_sense``, ``mode_det``, ``mode_dm``, ``mode_idle``, ``mode_off``,
       ``mode_overlap`` and ``mode_break``, every corner
   * - M1
     - Input P1dB near -26.5, -22.5 and -29 dBm at tt, slow_hot and fast_cold: a 36 ohm rppd
       across L_c2 took more than half of Q4's signal current, and S21 spread 12.5 dB.
     - high
     - No resistor across the output tank and a load line at c2 near the 50 ohm load; 6.9 ohm of
       stage-2 emitter degeneration; a 22 pH stage-1 emitter inductor; stage-2 bias from a
       plain copy of the reference. S21 spans 16.7 to 22.0 dB on the schematic and 16.0 to
       22.1 dB on the extracted core, and the gain drop at -22 dBm is 0.32 to 0.38 dB.
     - ``compress`` row (gain drop at -22 dBm at most 1 dB) and ``p1db`` (model), every
       corner
   * - M2
     - The worst of 12 mismatch samples at slow_hot was 12.78 dB, with no room for extraction.
     - high
     - Q1 of six and Q3 of twelve unit instances against replicas of two units each. The worst
       of 12 samples at slow_hot is 14.65 dB on the extracted core.
     - ``s21_mismatch`` at tt and slow_hot
   * - M3
     - The kick bench watched only the RF ports, so an inner loop behind the cascodes could hide.
     - medium
     - ``kick`` also watches c1, b3, e4 and vcas2.
     - ``ring`` row, every corner
   * - M4
     - Vce under the tone is largest at the tone's onset.
     - low
     - None needed: the short ``op`` transient is the conservative case.
     - ``op``
   * - V1
     - The revised plan still rested Q4 at 1.15 V, which with 0.55 V of swing is 1.70 V.
     - high
     - Stage 2 feeds its tap through 16 ohm and vcas2 sits 50 mV below vcc, so Q4 rests near
       0.8 V. The largest Vce under the tone is 1.38 V at fast_cold on the extracted core.
     - ``op`` ``vce_max_v`` with the tone, every corner; ``compress``
   * - V2
     - Six-unit replicas at unit density would take 9 mA and break the power row.
     - high
     - Replicas of two units, 3.0 mA in all; the stage-2 degeneration is repeated in its replica.
     - ``power`` at tt; ``s21_mismatch``
   * - V3
     - Routes under 10 um were left out of every view; 7 pH at c2 moves the output tank by 10%.
     - high
     - Every RF, emitter and ground-tap route of tap_core from device terminal to pin is a strap
       in ``prism_tap.spice`` (``spice/routes.inc``) from its drawn length, in both views. The
       strap at vcas2 made Q4 unstable, which the base stopper ``Rb4`` now prevents.
     - ``sp`` at every corner with the straps
   * - V4
     - The test pin was loaded too lightly for the infer timing.
     - high
     - ``infer`` loads the pin with its pad, the kit's ESD diodes and a stated tester
       capacitance (``benches/testpin.inc``, which every bench includes). Each reading, RF off
       and RF on, is held for five pin time constants, measured at each corner.
     - ``infer`` and ``infer_mismatch``
   * - V5
     - The plan's CPU shares did not add up.
     - medium
     - A budget of every share; each bench's measured CPU time and the whole run's wall time are
       in the design notes.
     - design notes, CPU time of the benches
   * - L1
     - Long floorplan ground returns made the amplifier unstable; at fast_cold a kick grew into
       a 33 GHz oscillation, Q2 at 1.9 V.
     - high
     - Ground planes beside the stage taps; a 6 ns kick bench.
     - ``vce_kick`` and ``k``, every corner
