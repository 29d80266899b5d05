Design review
=============

The plan was reviewed before design work by reading it against the specification and the kit's
model cards, then reviewed again with concrete cases worked through by hand. Each finding below
was shown with a failing case. Findings marked as found in design came from the first benches of
the leaf cells and the whole reference. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Zero slope fixes VREF near VBE_ext/(n + 1). With an NMOS divider this is about 0.46 V,
       far from the specified 0.7 V, and a chain sized for 0.7 V would leave VREF outside the
       trim range.
     - Blocks search and drift
     - The trim target is the measured zero-TC voltage, kept once in netlist/target.spice and
       read by every bench. The divider became the PMOS form of R1, which raises the target,
       and the target is the zero-TC voltage of the whole reference (0.5792 V at tt, with
       the lower divider device 4.8 times wider than the upper one).
       The remaining gap to 0.7 V is listed as unmet.
     - vztc block bench; pending row for the nominal value
   * - F2
     - A 31-step range of +-40 mV gives steps up to 4.3 mV at 125 C, and a SAR that stops up to
       one step below VTRIM misses +-0.6% at fast_hot and in some mismatch samples.
     - Blocks search_corners
     - Range designed for about +-20 mV at 27 C. A half-weight segment lowers VREF by half a
       step during the decisions, so the stored code rounds to the nearest step.
     - trim block bench (steps, range, monotonic, half step); search rows
   * - F3
     - The drift allowances summed past the box, and the search line had no comparator offset.
     - Risks drift and trim yield
     - Budget restated at the new target with random terms added as one sigma at 2.6 sigma.
       Pair devices near 400 um2 and mirror devices near 500 um2.
     - drift row; trim yield row of the error model (not built yet)
   * - F4
     - In the trim stage the mirror pole and zero move with K2. A stability bench at midscale
       alone would miss the worst code.
     - Risks stability
     - Stability is measured at codes 0, 16 and 31 at every corner.
     - ptat_stability block bench; stability row
   * - F5
     - With DVDD absent and VDD up, DVDD-gated mirror switches open the mirror and VREF rises
       towards VDD, which the buck and LDO loops would follow.
     - Serious for the chip
     - Fixed segments carry switches gated from VDD. With DVDD at 0 every moving segment is off
       on both sides, and K2 sits at midscale.
     - trim block bench, DVDD-off case; dvdd_absent bench
   * - F6
     - M12 has VSD equal to VSG. Deep in weak inversion at fast_hot it leaves saturation, and the
       hot end loses part of each step, which the trim cannot remove.
     - Risks drift at fast_hot
     - M12 runs near inversion level 2, K1 is 1 and the ratio is in K2. The stage bench prints
       the margins of M11, M12 and the mirror diode.
     - ptat_stage block bench at fast_hot
   * - F7
     - A configuration of kind models has no DRC, LVS or extraction, so a drawn core would never
       be checked.
     - Blocks the layout checks
     - A second configuration of kind analog for the drawn core (not built yet).
     - pending list
   * - R1
     - No two-transistor NMOS divider exceeds 0.56 V at zero TC. Two PMOS in one n-well on vbe
       (top source on vbe, gate and drain on vout, bottom source on vout, gate and drain on vss)
       give vout = vbe n/(n + 1), about 0.62 V.
     - Target far from 0.7 V
     - Adopted after a bench of both forms with the real junction and bias showed a curvature
       of 21 to 27 ppm/C for the PMOS form (20 to 21 ppm/C for the NMOS form).
     - vztc block bench at three corners
   * - R2
     - A part trimmed to code 31 powers up with DVDD absent, so K2 sits at midscale and VREF is
       about 20 mV off until DVDD arrives. A start-up bench with DVDD present or at midscale
       passes.
     - Start-up row can pass falsely
     - DVDD and the fuse levels are specified valid 40 us after VDD starts. The start-up bench
       ramps DVDD that late and runs codes 0 and 31.
     - startup bench
   * - R3
     - A start-up bench that takes its final value from the end of the same transient passes a
       reference that never starts, or one that creeps slowly.
     - Start-up row can pass falsely
     - The final value comes from a separate operating point at the same corner, supply and
       code, reached by stepping the temperature down from 125 C, and the bench fails unless
       that value lies within 10% of the target (the widest trim range, at fast_hot).
     - startup bench (startup_final row)
   * - D1
     - Found in design. With hv PMOS the divider carries 16 pA at tt and 4e-5 nA at slow_cold,
       so the first pair's gate settles in milliseconds and start-up fails.
     - Blocks start-up
     - The divider uses two sg13_lv_pmos, which see under 0.9 V. The target fell to 0.5594 V
       for the junction and divider alone.
     - vztc block bench; startup row
   * - D2
     - Found in design. The bias current moved 23% from 2.2 to 3.6 V, and each PTAT step, in
       moderate inversion, follows the current. Line sensitivity was 1.5 to 2.1 %/V.
     - Misses line sensitivity
     - NMOS cascodes on the supply-following drains of isq_bias (0.15 to 0.39% left).
     - isq_bias_line block bench; line row
   * - D3
     - Found in design. With 3500 um2 of mirror gate the mirror pole sat at the loop's unity-gain
       frequency, and stages 1 to 3 had 27 to 44 deg of phase margin.
     - Misses stability
     - A 2 pF MIM on each ptat_stage output makes that pole dominant (58 deg or more).
     - stability row
   * - D4
     - Found in design. The comparator's input pair hung on VREF. Enabling it kicked VREF by
       240 mV, disabling it pulled VREF to 54 mV, and with DVDD absent it held VREF near 4 mV.
     - Blocks search and the DVDD-absent case
     - An input switch that closes on the first clock after enable, with the pair's gate held on
       VTRIM while open, and defined off states with DVDD absent.
     - cmp_enable and cmp_dvdd_absent block benches; comparator_dvdd_absent and dvdd_absent rows
   * - D5
     - Found in design. Half a clock period left VREF 1.5 mV short of its final value after a
       code step at fast_hot, so the search stored a code below the target (-0.50%).
     - Risks search_corners
     - The SAR waits a whole clock more on each trial code, so VREF has one and a half periods.
     - search rows
   * - D6
     - Found in design. The transistor mismatch run gave 6.4 mV sigma of VREF before trim,
       mostly non-PTAT, against the plan's 1.3 mV. The PTAT trim turned it into slope, and 3 of
       20 samples missed the drift limit after trim. The model's first mismatch draw saw only
       0.95 mV because it left the bias source out.
     - Missed trim yield
     - The model now draws every MOS and the HBT, and traced 94% of the variance to the small
       core devices of isq_bias, which were enlarged at constant W/L. The sigma fell to 2.4 mV
       (model 2.8 mV) and the worst of 20 samples to 40 ppm/C.
     - drift_mismatch row; trim_yield row; model bench
   * - L1
     - The start-up bench at tt and 3.6 V showed VREF at 1.65 V, 8 us into the ramp, against a
       final 0.490 V, and above 110% of final for about 6 us. Other corners showed 1.1 to
       1.7 V, and a return of VDD after a dip to 0.8 V gave 121 to 134%. The start-up row
       judged only the settling.
     - Serious for the chip: the buck and LDO loops follow VREF
     - A precharge PMOS (MK) on each stage's mirror gate line, held on by the new kick line of
       isq_bias until a unit leg charges 2 pF on it, so every output approaches its final
       value from below. Peaks are now 100.0 to 106.7% of final on the ramps and 100.1 to
       102.3% after a dip to 0.5 V. A dip to 0.8 V at fast_hot still gives 126 to 128%,
       listed as open. It fell to 111.0% with the later changes, and rose again to 127.0%
       with the bias filter, whose bypass closes only once VDD is back (doc/notes on the
       output noise).
     - startup bench (startup_peak and brownout_peak rows, codes 0 and 31, every corner)
   * - L2
     - In the typical search pcas fell by 127 mV when CMP_EN rose, and VREF moved from
       514.5 mV to 533.1 mV (+3.6%) for about 20 us, then fell to 498.3 mV at DONE.
     - Medium: the loops see the step during production trim
     - Own bias lines for the comparator from isq_bias (pbias_cmp, pcas_cmp). The first
       comparator clock comes a period later (D7). The excursion is now 0.17 to 0.79% at
       CMP_EN and 0.11 to 0.43% at DONE.
     - search bench (enable_step and done_step rows, every corner)
   * - L3
     - Output noise of 160 uVrms at tt against the 60 uVrms stretch row. 134.5 uVrms of it
       is thermal noise of the isq_bias core, carried by pbias and pcas into all four tails.
     - Stretch row only
     - pbias leaves isq_bias through a 4.4 Mohm long PMOS and 7 pF of MIM, bypassed during
       start-up and after a supply dip. The noise fell to 89.4 uVrms at tt (100.3 at
       slow_cold). The rest is the divider and the pairs, 81.5 uVrms at tt with no bias noise
       at all, so the row stays unmet (doc/notes on the output noise).
     - noise bench; pending row noise_stretch
   * - L4
     - The ceiling VBE_ext n/(n + 1) given for the nominal value leaves out the non-PTAT part
       of the chain, whose sign is a design choice. The pairs of the reference thesis
       (Chapter 4) extrapolate to +121 mV at 0 K, those of this chain to about -40 mV.
     - The nominal value, 0.515 V against about 0.7 V
     - Recorded attempts on the pairs' inversion levels and the bias temperature dependence
       (doc/notes on the zero-TC attempts).
     - zero_tc and drift benches at every corner; pending row nominal_value
   * - D7
     - Found in design. With its own bias lines the comparator still kicked VREF by 18.6% at
       slow_cold when its input switch closed 10 us after CMP_EN, because the preamplifier
       tail was still charging and its gate capacitance carried the rise into VREF.
     - Misses the enable_step row at slow_cold
     - The SAR gates the comparator clock until the settle phase has counted one clock, so
       the input joins 20 us after CMP_EN (0.29% at slow_cold).
     - search bench (enable_step row); logic bench and flow rerun with the same figures
   * - D8
     - Found in layout. Magic extracts every finger of the trim array, 3,272 MOS in all, and
       the trim bench on that extraction ran past its 20 minute limit at tt while the
       stability bench took 12.5 minutes against 17 s on the schematic.
     - Blocks every bench on the extracted core
     - The project's own extraction of ptat_trim_stage (scripts/extract_merged.tcl) merges
       parallel fingers of equal length into one instance with M and keeps every coupling
       capacitance. signoff holds it to an LVS match and to at least half of Magic's
       capacitance. The model bench then needed its own changes (doc/notes on fitting on the
       extracted core) to stay within its time.
     - lvs and pex of ptat_trim_stage in both configurations; model bench
   * - D9
     - Found in design. Behind the 4.4 Mohm bias filter, ngspice's default gmin of 1e-12 S
       drew about 70 pA from pbias and held it 0.30 mV below the filter's input in a plain
       operating point, 0.18 mV of VREF at tt, while the temperature sweep held them together.
       A 70 Mohm filter tried first moved pbias by 6.3 mV and the searched code by two to
       three steps.
     - Moves the trim code in simulation only, and stopped the model bench's check of its
       operating points
     - The configuration of the whole reference sets gmin to 1e-13. 1e-15 removed the error
       but stalled the mismatch runs at -40 C. The filter stays near 4 Mohm (doc/notes on the
       output noise).
     - model bench at every corner; search and start-up benches

Review of the raised zero-TC voltage
------------------------------------

The wider divider and the eleventh diode unit of each ptat_stage mirror (doc/notes on the
zero-TC attempts) changed the architecture, so they were reviewed again by a reviewer who had no
part in them and got only the specification, the design plan and the change. The reviewer worked
the cases by hand and with sweeps of the divider alone on the kit's models, not with the project's
benches. The change was adopted with every row met on the benches, and the findings below stay
open where the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Z1
     - At ss and 125 C the n-well leakage of the wide MPB and of MPT is about 11 nA of the
       21 nA drawn from vbe, and 3.6 nA of it flows into vout. It lifts vout by 5.5 mV at
       125 C (2.0 mV at tt, 0.8 mV at ff) and under 0.01 mV at 27 C, so the trim cannot
       remove it. The kit does not vary junction leakage across corners or in mismatch, and
       twice the modelled leakage would add about 4.3 mV, some 45 ppm/C.
     - Risks drift at slow_cold and in the trim yield
     - Open. Narrower divider devices at the same W/L cut the leakage in proportion to W. Two
       attempts with shorter devices (a quarter and a half of the length) moved the zero-TC
       VREF by -16.4 and +8.0 mV and widened the best box at tt by 6 to 10 ppm/C, so neither
       was adopted (doc/notes on the divider leakage).
     - drift rows at every corner (met); pending row divider_leakage
   * - Z2
     - The divider now carries about 0.5 nA at ss and -40 C, against the plan's floor of 5 nA.
       From 0 V, vout would need about 94 us after vbe is up to settle within 1%, with a time
       constant near 41 us. The start-up bench settles at 71 us on the extracted core
       (slow_cold, 3.6 V) because coupling from the first pair's source and well precharges
       vout, a mechanism that was not designed for this.
     - Risks the start-up row at slow_cold
     - Open. The first stage takes no mirror precharge, since its release pushed vout by
       83 mV. A designed precharge of vout, or 5 nA restored, is still needed.
     - startup bench at slow_cold (met at 71 us); pending row divider_startup
   * - Z3
     - VTRIM and VREF moved up by 64 mV, but the comparator benches were not rerun, and the
       20-sample search at slow_cold reached +0.49% against +-0.6%.
     - Risks the search rows
     - The comparator bench decides at common modes of 0.5 V and 0.65 V, around the new
       0.58 V. Rerun at every corner: no wrong decision at 0.3 mV and above, off current 0.05
       to 1.67 nA. The mismatch search runs at tt in CI.
     - comparator bench (comparator_decisions row); search_mismatch row
   * - Z4
     - The cubic fit of the divider ratio in the error model follows the junction leakage of
       Z1, which grows about 4000 times from 27 C to 125 C, and leaves 0.52 to 0.71 mV of
       residue at the two ends that set the box, most of the 1 mV agreement at slow_cold.
     - Minor
     - The ratio fit adds an Arrhenius term with the silicon band gap to the cubic. The
       residue at slow_cold fell from 562 to 79 uV and the agreement from 0.55 to 0.27 mV
       (doc/notes on the divider fit).
     - model_agreement row
   * - Z5
     - Records: MPT runs at an inversion coefficient of about 0.007 at tt, not near moderate
       inversion as the divider's schematic text said, and its drain keeps 60 mV rather than
       100 mV above saturation at fast_hot (about 0.1 mV of effect).
     - Minor
     - The schematic text was corrected. The margin is listed.
     - pending row divider_margin

Review of the supply events
---------------------------

The reference with both stages drawn was read against the supply events that a buck or LDO
input makes inside and below the supply range, and the divider's start-up was checked on its
own. Each case was run with the stages from their extraction and gmin 1e-13. The fixes are in
isq_bias and the top netlist, and the figures after the fix come from the CI run at commit
0ced595, with isq_bias, ctat_junction, vdiv and the comparator from their schematics and the two
stages extracted (doc/notes on the supply events). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - At tt, VDD stepping from 2.2 to 3.6 V in 1 us took VREF from 580.5 to 235.1 mV
       (-59.5%), outside 1% for 14 us; fast_hot -51.2%. A droop from 3.3 to 2.2 V and back
       gave -11.1% (tt) and -14.9% (fast_hot). CKICK and CREL sat on vss, so kick lagged VDD
       and the mirror precharge fired as at power-up.
     - Serious: a buck or LDO would lose up to 60% of its output when its input steps
     - CKICK now sits on vdd, so kick follows a step and the precharge fires only after a
       reset. The bias lines follow VDD through an edge: 15 pF from pbias_diode and 2.4 pF
       from pcas to vdd, since the routes put about 2% of pbias's capacitance on vss. Steps
       now move VREF by at most 4.15% (slow_cold) and it is back within 1% by 19.9 us; the
       droop by 3.08%, back by 16.6 us (line_events bench).
     - rows line_step_peak, line_step_recovery, droop_peak, droop_recovery at every corner,
       codes 0 and 31
   * - S2
     - At fast_hot and 2.2 V, a 20 us dip to 0.8 V gave a VREF peak of 127.0% of final
       (1.0 V: 121.0%, 1.2 V: 107.8%). The bias kept running, so kick was never reset, and CF1
       dragged pbias about 150 mV below its diode.
     - Serious: the loops overshoot after a brown-out
     - A supply-low detector in isq_bias resets kick and release while VDD is below the
       stages' headroom, so the bypass holds pbias on its diode and the mirrors are
       precharged on the return. The peaks are now at most 106.2% and VREF is back within
       1% by 59.2 us after VDD returns (brownout bench, dips to 0.8, 1.2, 1.6 V and just
       above the falling trip, both supplies). A dip to 0.5 V, where the bias itself nearly
       stops, first went uncaught (119.0% at tt and 2.2 V, 116.7% at fast_hot). A deep-dip
       reset powered from hold, the fall one-shot's node that keeps the pre-dip supply for a
       few microseconds, now empties vn and lifts pbias_diode to vdd while vdd is below about
       0.7 V, so the return runs the power-up sequence: the start-up bench's dip peaks at
       100 to 108.7% (doc/notes on the supply events).
     - rows brownout_depth_peak and brownout_depth_recovery at every corner, 2.2 and 3.6 V,
       codes 0 and 31; brownout_peak, dip to 0.5 V, at every corner, 2.2 and 3.6 V
   * - S3
     - At tt, VDD falling from 3.6 to 2.2 V in 1 us left pbias 12 mV off its diode; VREF fell
       by up to 3.6% and stayed outside 1% from 401.2 to 453.1 us. About 1.4% of pbias's
       capacitance went to nodes that do not follow VDD, and the error decayed with the
       filter's time constant.
     - Medium: a slow line transient in the regulated output
     - The filter restarts on a supply step, which does not rest on wiring. CREL stays on vss,
       so a fast rise recloses the bypass, and a one-shot (hold, MPFD, MNRF) resets release on
       a fall faster than about 5 mV/us. The bypass reopens over the next 150 to 600 us.
     - rows line_step_recovery and droop_recovery
   * - Z2
     - The divider carries about 0.5 nA at ss and -40 C. From 0 V it needs 62.7 us after vbe
       to settle within 1% with the first pair's source and well held (hand deck), against the
       30 us that the drawn front end's locked row will ask.
     - Medium: start-up rests on a coupling that the drawn divider may lose
     - Open. Four recorded attempts missed: a replica at the same lengths lands 14% high, a
       shorter one 1.35 to 2.64% off, a landing capacitor slows it to 85 to 112 us, and a
       capacitive divider beside it lands within 1% only while its load stays within about
       15% of one value (doc/notes on the divider's start-up attempts). The row needs more
       divider current at slow_cold, which moves the zero-TC voltage.
     - pending row divider_startup; startup rows (met)
   * - P1
     - A detector set by one device's threshold spreads about 2:1 over the corners, so it
       either holds the start-up state inside the range at slow_cold or misses the 1.0 V dip
       at fast_hot.
     - Serious
     - The detector is a replica of the last stage's stack: a unit leg, M12 at its current
       density, and an hv NMOS near its zero-TC density in place of VREF, against half a
       unit, with an eighth of a unit of hysteresis. On a 1 mV/us ramp it falls at 1.40 to
       1.68 V and releases at 1.53 to 1.81 V over the corners, and at most 1.712 V over 20
       mismatch samples at tt (detector bench). The brownout bench adds a dip 50 mV above the
       falling trip.
     - rows detector_release, detector_release_mismatch, detector_hysteresis, detector_start,
       brownout_depth_peak
   * - P2
     - The divider's 30 us start-up cannot be met by current alone at slow_cold, and a bench
       with the first pair's common node free brings back the coupling that the row excludes.
     - Serious for the drawn front end
     - Open with Z2. The hand decks of the attempts hold the first pair's source and well at a
       fixed voltage.
     - pending row divider_startup
   * - P3
     - The routes between cells were in no netlist, and drawing isq_bias would remove its
       50 fF estimate on pbias, so a line transient could pass on a share of capacitance that
       the silicon does not have.
     - Medium
     - The top netlist carries an estimated load on each route between cells (100 fF on pbias
       and pcas, 80 fF on kick, 20 fF on vbe and vdiv, 60 fF on VREF), and isq_bias's own
       estimates on pbias and pcas fell to 5 fF. The line-step rows are met with them.
     - rows line_step_peak and droop_peak
   * - P4
     - The new rows at three corners, two supplies and two codes would replay power-up until
       the bypass opens, up to 600 us each.
     - Medium: CI over its time
     - The event benches start from the settled operating point and check it at time zero
       (VREF near the target, kick and the bypass gate high, the detector released), with a
       nodeset that lets Newton reach it at most corners. Steps and droop share one transient
       per code; each dip is 150 us. The new benches took about 17 CPU-minutes of the CI run
       (brownout 13.2, line_events 3.3, detector 0.9). The whole run then took 280.7
       CPU-minutes; larger time steps where the edges are breakpoints, Newton before gmin
       stepping, one operating point for the stability bench's ac runs and forward
       differences brought it to 153.7 (CI run at commit eee6ef7, doc/notes on the CI time),
       with no row, corner, sample or fault dropped.
     - CPU time of the new benches in the closing note of the work
