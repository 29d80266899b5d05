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
       read by every bench. The divider became the PMOS form of R1, which raises the target.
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
       code, and the bench fails unless that value lies within 5% of the target.
     - startup bench (startup_final_ok row)
