# prism-tap

prism-tap is the per-element receive amplifier of a dense 60 GHz phased-array chip on IHP
SG13G2. Two npn13G2 cascode stages give the gain from 57 to 64 GHz. Every inductor is a
four-terminal shielded model (main winding, shorted shield winding, return-path inductance), and
each stage's ground taps are separate nets joined only through those return reactances. A
square-law HBT detector with a matched dummy and a 1/100 collector-current sense reach one test
pin through sg13_hv transmission gates, so a production tester can infer the gain from DC
readings without an RF probe.

```
              vcas1  vcc                               vcas2  vcc
                |     |                                  |     |
rf_in --C_in--+-- Q1/Q2 --c1--[xfmr4t]--b3-- Q3/Q4 --c2--+--C_out--L_out--+-- rf_out
              |    | sense             |      | sense    |                 |
            L_in   |                   vb3    |        L_c2             tap_det (Qd, Qdm)
              |    gnd_s1                     gnd_s2                       | det, dm
             vb1                                                           v
      tap_bias: 100 uA iref, Widlar npn mirror, pmos mirror,          tap_mux: sense mirror,
      ballasted replicas to vb1 and vb3, vcas1, vcas2                 3 hv gates, 3 level shifters --> test
```

The design and its budgets are described in `doc/design_review.rst` (the review cases and the
run that covers each) and `doc/design_notes.rst` (each design failure met, with its cause and
fix, and the CPU time of each bench).

## Blocks

| block | form | content |
|---|---|---|
| `ind4t`, `xfmr4t` | SPICE models (`spice/`) | shielded inductor and interstage transformer, Q of 12 at 60 GHz |
| `tap_decap` | xschem | four cap_cmim units, each behind its own access inductance, resonant near 60 GHz |
| `tap_stage1` | xschem | Q1 of six one-emitter units and Q2 of 6 emitters at 4.5 mA, series C_in, one-unit sense device; its emitters reach the 22 pH degeneration inductor outside the core through pin e1 |
| `tap_stage2` | xschem | Q3 of twelve one-emitter units, each on an 82 ohm emitter rppd, and Q4 of two 6-emitter devices at 9 mA; series C_out; base stopper and local bypass at Q4; one-unit sense device |
| `tap_bias` | xschem | 100 uA reference, Widlar npn mirror for stage 1 (current rising with temperature), a plain copy of the reference for stage 2, pmos mirrors, ballasted two-unit replicas |
| `tap_det` | xschem | Qd and its dummy Qdm, four one-emitter units each, and their bias diode Qb of four units, fed from vcc through an rppd matched to the loads, so that det rests a fixed fraction of vcc above the base; cap_cmim divider, rppd loads, output pole near 410 MHz |
| `tap_mux` | xschem | sense mirror to (Ic1 + Ic3)/100, three hv transmission gates, three level shifters |
| `tap_core` | xschem, Magic layout (`layout/`) | the five blocks above, drawn as one cell, with every port a pin on metal |
| `tap_frame` | KLayout layout (`layout/tap_frame.py`), generated xschem schematic | the probe pads, the Metal3 ground planes of the two pad groups and of the two stage taps, the decap sites on them with their snubbers, the pad's damped decap and the stage-1 feed resistor that `layout/plan.py` places around tap_core, each a piece of its own for the floorplan's straps to join |
| `tap_amp` | SPICE (`spice/tap_amp.spice`) | tap_core, every inductor, every decap and the ground-return network, with the interstage open at b3 so that the model can measure each stage |
| `prism_tap_rf` | SPICE | tap_amp with its interstage joined: the amplifier and its test path, the enables as pins |
| `tap_ctrl` | SystemVerilog (`rtl/`), OpenROAD flow (`flow/`) | synchronises test_en and sel to clk, decodes them one-hot into the three enables, breaks before it makes, resets to all off |
| `prism_tap` | SPICE (`spice/prism_tap.spice`) | prism_tap_rf with tap_ctrl, whose compiled image runs in Icarus through ngspice's d_cosim; the pins of the pin table |
| model | Python (`prism_tap/model/`) | scikit-rf cascade of the two stages from block simulations at each corner: gain, match, noise, compression (input P1dB, IIP3) and the detector transfer |

## Results

tap_core (`layout/tap_core.tcl`) and tap_frame (`layout/tap_frame.py`) are drawn and pass DRC and
LVS. Every bench of `signoff/prism_tap.toml` simulates their extracted netlists (Magic for
tap_core, capacitance only, with the fingers of each MOS merged into one instance by
`tools/merge_fingers.py`) inside the inductor models, which stay models on the footprints that the
floorplan reserves. Every strap between the pieces is an inductance and a capacitance from its
drawn length and width (`tools/straps.py`), and every RF, emitter and ground-tap route inside
tap_core an inductance from its drawn length (`tools/routes.py`). The last column of the table
says, for each row, which view of tap_core was simulated. The table and the S-parameter plot are
written by `make datasheet` from the last full sign-off run; the S-parameters at the four corners
are from its `sp` bench and the dashed model S21 from its `model` bench.

![tap_core as drawn](doc/tap_core_layout.png)

![The floorplan: tap_core, tap_frame with its ground planes, decap sites and pads, the inductor footprints and the straps](doc/floorplan.png)

![S21 and S11 at the four corners, the model's S21 dashed](doc/datasheet_sparams.png)

<!-- results: generated by tools/results_table.py -->
From `signoff run signoff/prism_tap.toml in CI at commit 6823360`. The amplifier with the drawn floorplan misses the rows that signoff/pending lists: model_s21. Each cell is the worst value at that corner, over the mismatch samples where the row has them.

| row | limit | unit | tt | slow_hot | slow_cold | fast_cold | from |
|---|---|---|---|---|---|---|---|
| s21 | at least 12 | dB | 17.9 | 13.75 | 16.93 | 21.27 | extracted |
| ripple | at most 3 | dB | 1.72 | 2.643 | 2.568 | 1.593 | extracted |
| s11 | at most -6 | dB | -7.846 | -8.176 | -8.454 | -7.898 | extracted |
| nf | at most 7 | dB |  | 6.403 |  |  | extracted |
| infer | at most 1.5 | dB | 0.1069 | 0.4462 | 0.2232 | 0.0495 | extracted |
| p1db | at least -22 | dBm | -15.05 | -12.91 | -15.03 | -17.36 | model |
| power | at most 40 | mW | 38.43 |  |  |  | extracted |
| vce | at most 1.5 | V | 1.29 | 1.203 | 1.335 | 1.408 | extracted |
| k | at least 1 |  | 4.851 | 7.784 | 5.246 | 3.255 | extracted |
| delta | at most 1 |  | 0.9989 | 0.9987 | 0.9989 | 0.9991 | extracted |
| function_tt | at least 12 | dB | 17.75 |  |  |  | extracted |
| function | at least 12 | dB | 17.75 | 13.51 | 16.72 | 21.23 | extracted |
| s21_mismatch | at least 12 | dB | 16.61 | 12.38 |  |  | extracted |
| infer_mismatch | at most 1.5 | dB | 0.1875 |  |  |  | extracted |
| model_s21 | at most 0.5 | dB | 0.4647 | 0.07063 | 0.2813 | 0.8392 | model |
| logic_bench | at most 0 |  | 0 |  |  |  | tap_ctrl in Icarus |
| logic_slack | at least 0 | ns | 0.1502 |  |  |  | tap_ctrl, OpenROAD flow |
| logic_violations | at most 0 |  | 0 |  |  |  | tap_ctrl, OpenROAD flow |
| iip3 | at least -12 | dBm | -5.79 | -3.327 | -5.189 | -8.173 | model |
| test_shift | at most 0.3 | dB | 0.00763 | 0.001328 | 0.005856 | 0.01173 | extracted |
| q_in | at least 11.4 and at most 12.6 |  | 12 | 12 | 12 | 12 | model |
| q_c2 | at least 11.4 and at most 12.6 |  | 12 | 12 | 12 | 12 | model |
| q_out | at least 11.4 and at most 12.6 |  | 12 | 12 | 12 | 12 | model |
| q_xfmr | at least 11.4 and at most 12.6 |  | 11.95 | 11.95 | 11.95 | 11.95 | model |
| q_xfmr_s | at least 11.4 and at most 12.6 |  | 12.05 | 12.05 | 12.05 | 12.05 | model |
| robust_k | at least 1 |  | 2.836 | 4.843 | 3.025 | 1.756 | extracted |
| robust_delta | at most 1 |  | 0.999 | 0.9987 | 0.9989 | 0.9991 | extracted |
| robust_k_mismatch | at least 1 |  |  |  |  | 1.239 | extracted |
| sense | at most 10 | % | 0.05522 | 0.5982 | 1.112 | 1.098 | extracted |
| dethead | at least 0.3 | V | 0.4354 | 0.4202 | 0.4253 | 0.4528 | extracted |
| ring | at most -40 | dB | -65.68 | -62.33 | -63.75 | -64.16 | extracted |
| vce_kick | at most 1.5 | V | 1.272 | 1.194 | 1.316 | 1.358 | extracted |
| compress | at most 1 | dB | 0.3929 | 0.3877 | 0.449 | 0.4168 | extracted |
| mode_sense | at most 10 | % | 0.1295 | 0.5228 | 1.03 | 1.172 | extracted |
| mode_det | at most 5 | mV | 0.368 | 0.542 | 0.369 | 0.246 | extracted |
| mode_dm | at most 5 | mV | 0.367 | 0.541 | 0.369 | 0.246 | extracted |
| mode_idle | at most 50 | nA | 0.001215 | 0.02435 | 0.0001245 | 1.659e-06 | extracted |
| mode_off | at most 50 | nA | 0.001258 | 0.02436 | 0.0001043 | 0.0001099 | extracted |
| mode_overlap | at most 0 | ns | 0 | 0 | 0 | 0 | extracted |
| mode_break | at least 18 | ns | 20.62 | 20.9 | 20.48 | 20.34 | extracted |
<!-- end of results -->

## Model and test mode

The `model` bench measures each stage with its passives as a two-port at the corner (S-parameters
from 1 to 120 GHz, noise parameters from 50 to 70 GHz, a 60 GHz tone at four levels and two tones
at 59.5 and 60.5 GHz, stage 1 loaded by stage 2's input and stage 2 driven through stage 1's
output), cascades them with scikit-rf, and prints the input P1dB, the IIP3 and the model's S21
less the transistors' at 60 GHz. Its P1dB and IIP3 are held against a transistor sweep of the
whole amplifier outside CI (`make sweep`). The `infer` bench runs tap_ctrl in Icarus through
d_cosim, which selects dm and then det at the test pin, and the tester procedure
(`prism_tap/tester.py`) turns the readings into the gain. The `mode` bench steps sel through
every value with the RF off. The generated datasheet is `doc/datasheet.rst`.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice (with d_cosim and Icarus'
libvvp), xschem, KLayout, Magic, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, Python 3.11 and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the
pending list (`signoff/pending`), which is printed at the end of CI.

Run it from a folder whose path has no capital letters: ngspice lowers the path of tap_ctrl's
compiled image in the `infer` and `mode` decks, which then cannot open it (listed in
`signoff/pending`).

Set up and run the main job (netlists, then every bench at every corner):

    python3 -m pip install -r requirements.txt
    make signoff

Run the tests (pytest on the tester procedure, the model, the logic benches' and the flow's
report readers, then the whole sign-off):

    make test

Refresh the results table, the plots and the datasheet after a full run:

    make datasheet

One bench at one corner while designing:

    make netlist layout logic && signoff sim signoff/prism_tap.toml sp --corner tt

tap_ctrl alone, its testbenches in Icarus and its flow:

    make logic-bench
    make flow

Draw and check tap_core alone, and refresh its layout plot:

    make layout && signoff run signoff/tap_core.toml
    make layout-png

Draw and check tap_frame alone; after a change to the pieces in `layout/plan.py`, write its
schematic, symbol and testbench again first:

    make frame-schematic
    make netlist build/layout/tap_frame.gds && signoff run signoff/tap_frame.toml

The large-signal sweep of the whole amplifier on the transistors (a 60 GHz tone at nine levels
and two tones at 59.5 and 60.5 GHz), with the model's P1dB and IIP3 beside it, runs outside CI.
It takes 8 to 14 CPU minutes a corner, and `-j2` runs two corners at once. Each corner's results
go to `build/sweep/CORNER.json` and the table to `build/sweep/results.csv`:

    make -j2 sweep
    make sweep CORNERS="tt fast_cold"

After a layout change, write the route straps from the drawn lengths; after a circuit or route
change, search the inductor values again on the extracted core and frame:

    make routes
    make size-extracted

The tester procedure is in `prism_tap/tester.py`. It takes the det and dm readings at the test
pin with the RF off and on, the supply and the die temperature, and returns the gain.
