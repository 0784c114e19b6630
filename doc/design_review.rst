Design review
=============

The plan of the interface was checked for three kinds of failure: ordinary operation, limits and mode changes, and the budgets. A second round then measured the cells as built. The table below keeps the findings of both rounds, numbered as in "Design review of the architecture", together with the fix and the test or run that covers it. Findings of the second round appear here once their issue is taken. No requirement or limit was eased to close a finding.

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 26 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1. DC current through the analog pad
     - serious
     - A parallel termination at the receiver sends the line's DC current through both pads. The pad net of sg13g2_IOPadAnalog crosses the ring only on about 5.8 um of Metal2, which carries about 11 mA.
     - QTERM is a series termination at the transmitting pad and the receiver is high impedance. Only the charging current of each edge passes a pad.
     - the qterm bench (zout_ohm, QTERM at the transmitting pad, receiver unterminated). With the receiver unterminated, the DC current through both pads is QDEC2's input current, which tests/test_pad_limits.py measures at 0.86 mA at most (ff, Q held at VCC), against the pad's 11 mA.
   * - R2. No core-side path for the 3.3 V supply
     - serious
     - The kit's IOVDD pads feed only the pad ring. A separate VCC that comes up before IOVDD drives the follower's current into the pad's ESD diodes.
     - VCC is IOVDD itself. The new cell QTAP carries it on TopMetal2 from the ring to the core edge, where that layer is free.
     - QTAP, 22 um by 180 um, with drc, lvs and lef passing in sign-off, and tests/test_qtap_ring.py, which runs the kit's DRC deck (main and maximal rules) on a ring segment of sg13g2_IOPadAnalog, QTAP and sg13g2_IOPadIOVdd with no violation, and finds the violations of the same segment with a 0.5 um gap.
   * - R3. Follower current density
     - serious
     - Followers ran at several times the planned density. Binary 0 sat too close to VR05, and QREF's replicas and QENC2 both went over their current budgets.
     - Every follower that is compared with a QREF reference runs at one density, JF. Binary levels are defined as VR05 ± ΔV/2, and QENC2's 12 mA includes the constant pull-down.
     - QENC2's follower is two Nx=8 devices at about 0.5 mA an emitter over a 290 Ohm pull-down (7.7 mA at q = 0 at ss, above the 6.3 mA a full-scale falling step draws there), and enc_dc's icc_ma holds QENC2 at 10.9 mA at tt; the headroom bench's ic_emitter_max_ma covers it in all four states; binary levels by dec_dc's out_margin_min_mv with QDEC2; QREF's replica followers at JF in the qref bench.
   * - R4. Step at the pad too small at ss
     - serious
     - The follower's VBE moved with each level into the termination and base current loaded RL. At ss the step at the pad fell below the 0.17 V limit.
     - The follower's current is constant and the step is defined at the pad. Every hand check of the step uses I RL times the follower's measured gain.
     - enc_dc's step_min_v and step_max_v on the extracted QENC2 at tt and ss, and tests/test_qenc2_step.py, which compares each step at the pad with I RL times the follower's measured gain.
   * - R5. Vce limit at the top of the supply range
     - serious
     - At the top of the supply range the simple current source under the weighted switches went over the 1.5 V Vce limit, and no corner looked at high VCC.
     - The weighted switches and the VR25 comparator use split tails. The ff corner binds the device limits, and 3.6 V at 125 °C is later work.
     - the headroom bench at the ff corner (3.6 V, -40 C) for QREF, QENC2 in all four input states (whose weighted switches XW1 and XW0 stand on their cascodes QK) and the QTERM follower fixture; QDEC2's comparators stand on resistor tails, because at 3.0 V and -40 C no source fits under them (see R16); the hot and cold corners of the device-window issue bind every cell and are listed in signoff/pending until it is taken.
   * - R6. Rail drop across a group of eight links
     - serious
     - A narrow rail fed at the centre left the farthest cell well off QREF. A shared tail bias also made that cell's tails weak, which shrank its step and its margins.
     - Each cell regenerates its own bias against its own VEE from a reference current, and VCC runs on TopMetal2 over TopMetal1 for under 10 mV of drop. Both ends of a link must share one VCC, and the loop also runs with 25 mV between them.
     - per-cell bias regenerated from QREF's sixteen reference currents IREF0 to IREF15 (each with its own line through every cell at the row's heights); the loop's loop_supply_offset row (two QARRAY, the transmitter's VCC 25 mV above and below the receiver's); the group bench (group_margin, eight QENC2 and eight QDEC2 on one QREF with the rail resistance of the built layouts, least margin 80.7 mV at tt and 75.9 mV at ss against 70 mV).
   * - R7. ngspice transmission lines beside the pad netlist
     - serious
     - With ngspice's line elements the receiving pad started far from its level and rang for nanoseconds. The first symbols failed at every rate, whatever the design.
     - The board trace is a ladder of 40 LC sections, and the loop bench fails when the two pads differ by more than 10 mV at time zero.
     - the loop bench on QARRAY's extraction with the kit's sg13g2_IOPadAnalog netlist at both pads (benches/channel.spice, written by quad/channel.py); the check of the pads at time zero and the ladder's values are tested in tests/test_channel.py. The kit's pad netlist leaves the substrate of its rppd resistors on the global net sub!, and left floating there it stopped the loop's operating point at ss. The channel ties sub! to ground.
   * - R8. Shared rails missing each other in the array
     - serious
     - A cell standing on the 30 um QTERM and a cell starting at the pad edge put rails of equal local height 30 um apart, so LVS of QARRAY would find them open.
     - Rail heights are measured from the pad edge of the row, and QTERM stands under QENC2.
     - row heights measured from the pad edge of the row, set once in quad/layout.py and used by every layout script; QENC2 is drawn with its rails 30 um lower in its own coordinates; QARRAY's LVS (listed in signoff/pending).
   * - R9. Rate rule reporting the first failing rate
     - minor
     - With every rung up to 4 Gbaud passing and 5 Gbaud failing, the old wording reported 5 Gbaud.
     - The reported rate is the highest that passes together with every rate below it, and a test has a failing top rung.
     - quad/rates.py, used by the loop, enc_tran and dec_tran, and tests/test_rates.py, with ladders whose top rung and whose middle rung fail.
   * - R10. Current sources at unequal density
     - minor
     - A 2 I source drawn as one emitter with half the emitter resistance gave well under 2 I, which shrank the step from q = 1 to q = 2.
     - Every current source is drawn at one density, with Nx in proportion to its current.
     - QREF's replica sources drawn at one density (emitter counts 1, 3, 5), checked by tests/test_qref_spacing.py; QENC2's switch tails fed by Nx=5 sources at IREF an emitter, four for I and eight for 2 I, checked by tests/test_qenc2_step.py.
   * - R11. Base current moving the references
     - minor
     - The base current of sixteen cells on a simple follower driver moved VR25 by more than the 5 mV allowed.
     - References and bias lines are buffered with feedback.
     - the qref bench's ref_shift_max_mv with sixteen cells' base current as load.
   * - R12. Line shorted to VEE
     - minor
     - The decoder's base-emitter junctions are reverse biased beyond BVEBO (1.0 V minimum), and the encoder's follower drives the short through QTERM alone.
     - The datasheet states the pin's absolute range. QTERM alone cannot hold the follower's short-circuit current (second review, case 4), so the limit moves into QENC2's follower.
     - tests/test_pad_limits.py measures QDEC2's pin held at VEE and at VCC at tt, ss and ff, and the datasheet's section Pad limits states the range (0.8 V to VCC) with the measured currents. The encoder's short-circuit current stays open as case 4 below.
   * - R13. Loop deck not built from QARRAY
     - minor
     - The loop named QARRAY, but its deck held four separate cell extractions, so the wiring between the cells was never simulated.
     - The loop is simulated on QARRAY's own extraction.
     - the loop bench, which sign-off runs on QARRAY's extraction (rows loop_errors, loop_eye, loop_supply_offset and loop_rate), and the fault qenc2_bits_swapped_loop, which swaps b1 and b0 in QENC2 and must fail loop_errors.
   * - R14. Electromigration in the termination
     - minor
     - The receiver's VEE-side termination resistor and its contacts carried more than rppd's 1.2 mA/um and 0.3 mA a contact.
     - The parallel termination is gone (R1). Sign-off does not check current density, so the project's own check covers the follower, its pull-down, QTERM and the rails.
     - quad/current_density.py, run by make check, with its tests in tests/test_current_density.py (a hand calculation of a straight wire among them). QTERM passes at 0.03 of its limits. QENC2 (6.2) and QDEC2 (11.9) fail on the router's narrow supply routes and single-cut via stacks, a miss listed in signoff/pending. Routing those nets as separate strands passed QDEC2 and nearly QENC2, but closed the loop's eye at ss, so it was not adopted.
   * - R15. Device window at the extremes the kit's corners miss
     - serious
     - At 3.6 V and 125 °C the bias servo's helper QVH reached Vce 1.72 V and QREF's QSA went 0.56 V into saturation; at 3.0 V and -40 °C QDEC2's VR25 tail source saturated at Vcb -0.75 V and QREF's VR25 stage-1 source at -0.51 V. QENC2's input buffers and their sources, its weighted-switch sources and QREF's buffer tails also crossed a limit at one of the two corners. tt, ss and ff all passed.
     - The locked limits now bind at the corners hot and cold too. The servo's helper hangs its collector on a divider (VCC-tracking by about 0.7). QREF's QSA takes its collector drop from a diode (QSD), its replica cascodes sit lower, and each reference buffer's stage-1 and stage-2 tail resistors centre their sources between the cold Vcb and the hot Vce. QENC2's input buffers run a smaller common-mode drop and a larger tail resistor, and its cascode base sits 80 mV higher. QDEC2's comparators stand on resistor tails (R16), because no source fits under the VR25 pair at 3.0 V and -40 °C.
     - the headroom bench at all five corners (vce_max, no_saturation, emitter_current), and the stack table of the datasheet, written by quad/stacks.py from the same run.
   * - R16. QDEC2 too slow for the loop
     - serious
     - QDEC2 took 155 ps to 341 ps from q crossing a reference to its output crossing VR05, rising B1 about 100 ps slower than falling, and closed the eye at 2.5 Gbaud to 0.19 UI at ss. Its 100 uA tails drove 4 kOhm loads, its followers slewed into 19 kOhm pull-downs, and it drew 2.4 mA of its 6 mA.
     - QDEC2 is rebuilt in four current-mode stages: three comparators on resistor tails with cascoded collectors, three partial-result switches on split tails that restore constant levels (b01 on the VR05 switch, b1 and b02 on the VR15 switch, b02 on the VR25 switch), the wired minimum of b01 and b02 as one emitter-coupled stage against a half-current level MID (and b1 against MID), and followers at JF. The input's weak bias no longer returns to VR05 and VR15 but to a VBE-tracking node of the cell's own, and each decoder decouples the three references to VCC with cap_cmim.
     - dec_tran (delay_max_ps over the 12 level transitions at tt and ss), dec_skew (worst rising and worst falling delay within a third), ref_switching (eight decoders switching together from q = 0 to q = 3 and back, references within 10 mV) and tests/test_dec_delay.py, which times one transition again with a single step and ngspice's own measurement. dec_dc, the headroom rows and both QDEC2 faults run on the new cell.
   * - R17. Encoder level margin under mismatch
     - serious
     - 30 mismatch samples at tt gave an encoder margin of 54.8 mV at worst, 4 samples under 70 mV, against 80.0 mV without mismatch.
     - The encoder's step now equals QREF's reference spacing (I RL 0.200 V, 195.5 mV at the pad at tt), which moved the nominal margin from 82.6 mV to 95.7 mV at tt. A sensitivity run (20 to 30 samples with mismatch in one group of devices at a time, the rest without) found the unit-current chain to dominate: the servo that copies IREF onto VCS (about 8 mV at q = 3 for one device a side) and QENC2's sources (3.8 mV) on the encoder side, and QREF's VR25 replica sources (6.2 mV) and bias diode (4.7 mV) on the reference side, ahead of QREF's buffer pairs and replica followers (about 3 mV each). The servo pair is two devices a side at twice the current in QENC2, the weighted currents are split over sources of Nx = 5, and QREF's VR25 sources and its bias diode are split over several devices.
     - enc_margin_mismatch (30 samples at tt) in the sign-off run.
   * - R18. A dead reference line passes every bench
     - minor
     - With the emitter resistor of QREF's IREF12 source removed, every bench still passed, because the qref bench read only IREF0 and IREF15.
     - The qref bench writes the current of all sixteen lines, and quad/lines.py reports the weakest, the strongest and their difference.
     - qref_lines (the weakest line within 1 % of the strongest, at tt and ss) and the fault qref_line_dead, which cuts RS12 from the IREF12 line and must fail qref_lines.
   * - R19. ECL tracks at fixed cell heights land at two heights in a block
     - serious
     - A three-row cell stands flipped on every other row, so a track at height h lands at h or at 7.56 um - h. With VCC and VEE at mirrored heights, one strap in a block would join 3.3 V to ground.
     - The row template (quad/rowplan.py) places VEE, VR05 and VCC on Metal5 so that no two nets share a height in either orientation, clear of the Metal1 rails, and the Row template document lists both heights of every track. Each net's three tracks are joined inside the cell by a Metal4 bar.
     - A test of the track plan (tests/test_rowcell.py) and the abutment check in signoff/rowcells.toml, which lays every pair and flip of the row cells beside the kit's cells. The block's straps at both heights and its LVS belong to the routed block, listed as rowcells:routed in signoff/pending.
   * - R20. A chain of plain ECL gates settles at the margin limit
     - serious
     - With a 100 mV half swing, a chain of plain pairs settles where m = 100 mV tanh(m / 2VT), about 84 mV at 125 °C, against row_margin's 80 mV.
     - jq_eclbuf_1 and jq_eclor2_1 restore both levels: their followers run below JF, so the high level stands 35 mV (tt) to 55 mV (ss) above VR05 + 0.1 V, their load drop is 0.27 V to 0.31 V, and the OR's reference transistor has three emitters against two in each input. The OR still loses a high through a chain at 3.6 V and 125 °C, where its resistor tail carries 1.7 times its current at ss (ECL row cells, Hot corner).
     - row_dc, which drives every input 80 mV from VR05 and reads every output after a chain of four gates, each output into four ECL inputs (row_margin and row_swing at tt and ss).
   * - R24. A plain ECL gate breaks the Vce limit in a chain
     - serious
     - In a ring of pair-and-follower gates on 3.3 V the input transistor that is off reached Vce 1.57 V to 1.78 V, because each follower restores the level.
     - A cascode over each switch transistor, its base VK a fixed share of VCC (about 0.16 V) under VCC from an rhigh divider.
     - row_headroom at all five corners, with every input state driven 80 mV from VR05 and by buffers (row_vce_max, row_no_saturation, row_emitter_current).
   * - VCS servo without phase margin
     - serious
     - Both VCS servos rang on, and the loop failed at ff and cold.
     - RZ and CCOMP from VO to VEE.
     - servo_kick at five corners, loop_corner at ff and cold.
   * - QTERM sized against a fixture
     - minor
     - With QENC2's own follower, the source impedance reached 58.2 Ohm at ss.
     - R1 is 38.5 Ohm.
     - qterm_enc in all four states at tt and ss.
   * - Loop rate read at a coarse time step
     - minor
     - At ss, 3.2 Gbaud's window is 8/16 of a symbol at five steps a symbol, 7/16 at twenty to a hundred.
     - The datasheet gives 2.5 Gbaud at ss.
     - loop_rate (at least 2.5 Gbaud).

Cases from the second review
----------------------------

These cases were found by reading the fixed plan and the specification against each other. Cases 2, 3 and 4 were checked with the shortest run that shows them and case 5 with a hand calculation, and each held. Case 1 is closed by QARRAY2 and case 5 by the group bench.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Case
     - Status
     - What is done
   * - 1\. Abutted copies of one cell are identical, so lines that run straight across cannot give each copy a reference current of its own.
     - closed
     - QREF drives sixteen separate lines, IREF0 to IREF15, at fixed row heights through every cell. QENC2 and QDEC2 bring their bias input IREF out on a Metal3 strap that crosses all sixteen lines, and the array script (quad/array.py) places one via for each instance. QARRAY2, QREF with two links, passes DRC and LVS in sign-off, and its bench array_dc holds every level of both links (array_margin, array_step_min, array_step_max, array_truth, array_out_margin). The fault qarray2_iref_shared draws both encoders on IREF0 in schematic and layout alike, so LVS passes, and array_step_min must fail.
   * - 2\. When eight links switch together, the line current in the VCC bond wire bounces the supply by more than the level margin.
     - still open, listed
     - The case held. The bench bounce (quad/bounce.py) runs the loop's target run on one link while seven more links on its QREF send the same symbols, with VCC and VEE each reaching the board through N bond wires of 1 nH and 0.1 Ohm. With 1, 2 and 4 wires each the link fails at tt and at ss (at ss 65, 49 and 5 errors, with VCC bouncing 646, 447 and 304 mV peak to peak). Sign-off runs four wires at ss (bounce_errors and bounce_eye), and both rows are listed in signoff/pending. A capacitor from VCC to VEE makes VEE follow VCC instead of removing the bounce, and 100 pF made the link worse by resonance with the wires. Only 16 wires each with 1 nF held the loop's own eye at ss, and 1 nF of cap_cmim is about four times the group's area. In a design run with the bits' edges at 40 % of a symbol (EDGE_SHARE of quad/prbs.py set to 0.4 for that run), VCC still bounced 287 mV at ss with four wires, against 304 mV with the usual 20 %. The datasheet's section Supply bounce gives every run. A remedy in the driver or the package is not chosen yet.
   * - 3\. A link between two chips on one board supply leaves no margin for the temperature difference between them.
     - stated at equal VCC, open with the supply offset and at ss, listed
     - tests/test_temperature_offset.py puts the extracted QENC2 on its own QREF at 25 °C and the receiving QREF at 85 °C. The q = 0 level then stands 51.8 mV above VR05, against 99.4 mV at one temperature, which is under the 70 mV that enc_margin asks. The test stays in as an expected failure. The margin is now budgeted. The bench temp_diff sweeps two QARRAY copies, each in its own ngspice run, from -40 °C to 125 °C, with equal VCC and with the transmitter's VCC 25 mV above and below, and finds the largest difference that keeps every level 70 mV from the references. At tt it is 25 K anywhere in the range and 30 K with one chip at 25 °C (``signoff sim`` of 2026-12-21). The datasheet states 25 K at equal VCC, and the row temp_diff holds it at tt. With the 25 mV offset no difference holds over the range (66.0 mV with both chips at 125 °C), and only 0 K with one chip at 25 °C. At ss a single chip has 68.5 mV at -40 °C, so no difference holds over the range there. Both stay listed in signoff/pending.
   * - 4\. QTERM cannot keep the follower's short-circuit current under the emitter limit.
     - still open, listed
     - QTERM's resistance is fixed by the 50 Ohm match at about 38.5 Ohm, so the limit belongs in QENC2's follower. QENC2 has a limit transistor (QLIM) that pulls the summing node down once the follower current drops FC a VBE under its base. tests/test_short_circuit.py shorts the pad to VEE at ff with the extracted QENC2: 44.9 mA flows into the short, 3.18 mA an emitter against 3 mA, because QLIM saturates and the collector resistor cannot grow without breaking the follower's Vcb. The test stays in as an expected failure.
   * - 5\. A single QTAP cannot feed a full group within the 10 mV VCC drop.
     - closed
     - The case held: from one QTAP at the QREF end, the group bench (rail resistance read from the built layouts, the cells' own currents of about 136 mA) measured 19.7 mV at tt and 16.3 mV at ss (``signoff sim`` at commit 7a5295c), against a hand calculation of about 22 mV. The group is now fed from a QTAP at each end, with each QTAP's strap resistance read from its layout, and VEE is tied to the core grid at both ends and at the middle of the row. The group bench then gives a VCC drop of 5.1 mV and a VEE rise of 5.8 mV at tt, 4.2 mV and 4.8 mV at ss. The datasheet states the feed as a placement rule.

Row heights
-----------

Every cell takes its shared lines from one row plan, set in quad/layout.py. Heights are in um from the pad edge of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Line
     - Layer
     - Height (um)
   * - VEE, lower band
     - TopMetal1
     - 1.0 to 13.0
   * - VCC, lower band
     - TopMetal2 over TopMetal1
     - 17.0 to 29.0
   * - Top edge of QTERM
     -
     - 30.0
   * - VEE, upper band
     - TopMetal1
     - 31.0 to 45.0
   * - IREF0 to IREF15
     - Metal4, 0.3 um wide
     - centres at 47.8 + 0.6 n, for IREFn
   * - VR05
     - Metal5
     - 58.0 to 60.0
   * - VR15
     - Metal5
     - 60.6 to 62.6
   * - VR25
     - Metal5
     - 63.2 to 65.2
   * - VCC, upper band
     - TopMetal2 over TopMetal1
     - 71.0 to 99.0

Inside a cell with both bands, a TopMetal2 strap (1 to 7 um from the left edge) joins the two VCC bands and a Metal5 strap (73 to 79 um) joins the two VEE bands. QTERM carries only the lower band. QENC2 stands on QTERM, so every height above is 30 um lower in QENC2's own coordinates.
