Design review
=============

The plan of risquad was read against the specification before design work,
and each fault below was worked through by hand at its failing case. The plan
carries every fix. The last column names the bench, test or run that covers
the finding, and says where that part is not built yet. Rows carry the
numbers of the design review of the architecture, and rows P1 and P2 are
faults found in the plan while the first cut was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - An ideal Q = 1 bandpass is -19.96 dB at 10·f0 (-18.0 dB at Q = 0.8),
       so a skirt limit of -20 dB there fails a correct circuit.
     - high
     - The bandpass case of func asks for -15 dB at 10·f0 and -20 dB at
       10 kHz.
     - func at every corner; ``tests/run.tcl`` judges ideal biquads at
       Q = 0.8, 1 and 1.25 from ``tests/cases``.
   * - 2
     - The ideal all-pass phase at f0 is -180°, so 2° of lag wraps to +178°
       and fails a test of -180 ± 20°.
     - medium
     - func judges the unwrapped change cph(f0) - cph(10 kHz).
     - func; ``tests/run.tcl`` passes phases of -179° and -181° and fails
       -150°.
   * - 3
     - At ss, -40 °C a pfet_01v8 mirror diode leaves the common-gate inputs
       cut off, an lvt pair at Z = 0.85 V leaves its tail 0.12 V, and at
       ff, 125 °C a cascoded sink under N and X does not fit.
     - high
     - Every diode-connected pfet on a signal path is pfet_01v8_lvt, P and N
       are budgeted at 0.56 to 0.6 V (slow) and 0.3 V (fast, hot), Z sits
       near 1.0 V, the sinks under P, N and X are simple long devices.
     - func at slow and fast; the block benches at the crossings (slow and
       cold, fast and hot at 1.62 V), recorded in the design notes.
   * - 4
     - With K = 4 and R_b = 3R, body effect and moderate inversion give
       gm·R of about 0.86: f0 about 1.85 MHz and Q about 0.93.
     - high
     - R_b is centred in simulation of bias_cgm with cdta_gm.
     - bp_f0_typ and bp_q.
   * - 5
     - R·C moves by ×0.747 and ×1.33 between the extreme corners, so an
       untrimmed f0 moves by ×1.34 and ×0.75 and no typical f0 meets both
       ±20% rows.
     - high
     - None in this phase: bp_f0_highest, bp_f0_lowest, f0_high_ratio and
       f0_low_ratio stand in ``signoff/pending`` with this arithmetic and
       the figures of each recorded attempt. The later on-chip trim is the
       fix.
     - The rows themselves, run at every corner and temperature.
   * - 6
     - The input loop at iin, loaded by the source's 2 pF, had no
       stability row, and an inductive input lifts highpass and all-pass by
       about 1 dB at 20 MHz.
     - high
     - Row stab_in with the source attached. The input must pass its
       current within ±0.5 dB to 20 MHz with |Zin| at most 1 kΩ.
     - stab (pm_in_deg); zin prints the iin transfer and |Zin| to 20 MHz;
       func highpass and all-pass.
   * - 7
     - A dead bias gives the same leakage after both ramps, so a ratio of
       1.00 passes, and a start-up that acts only on a rising supply stays
       dead after EN is toggled.
     - high
     - Three cases (1 µs ramp, 1 ms ramp, EN edge after 10 µs low), the
       worst ratio is the figure, and the bench fails when the 1 µs current
       is under half its design value.
     - startup at every corner, measured since the review of the first cut
       against a copy started by force (finding 14).
   * - 8
     - 3% coefficient error and a 1.5% notch offset give 27.4 dB, and with
       r_x, r_z at 100·R and unmatched path poles about 24 dB.
     - medium
     - Residual budget of 3.2%, r_z and r_x of at least 300·R, equal mirror
       stage counts on the p, x and zn paths.
     - bs_notch, bs_notch_mismatch (30 samples), bs_notch_typ_stretch.
   * - 9
     - At Q = 1 the all-pass transconductor output peaks at 2.31·α·Iin at
       0.71·f0, 17.3 µA at a 15 µA input, on a tail of about 39 µA at slow.
     - low
     - Every class-A current is sized on the peaks at slow.
     - ``make allpass-peak``, recorded in the design notes. tran_ap drives
       all-pass where its phase passes -180° with 15 µA at every corner.
   * - 10
     - A whole-circuit 1 ms start-up ramp at 1 ns steps takes about 30 min a
       corner.
     - medium
     - startup runs the whole filter at a maximum step that follows the
       ramp (25 ns for the 1 µs ramp and the EN edge, 1 µs for the 1 ms
       ramp), so a corner takes about a minute.
     - CI wall time, printed for each configuration by ``.ci/run``.
   * - P1
     - No bench looks at OUTN, so an OUTN with the sign of OUTP, or a dead
       one, passes every row, and swapped output pins pass too.
     - high
     - Every active func case also holds OUTN/OUTP to -1 within 1 dB and
       10° and the phase of OUTP to within 20° of zero at a passband
       frequency, and holds OUTN to the mute limits.
     - func; ``tests/run.tcl`` fails a same-sign OUTN, a dead OUTN and
       swapped pins.
   * - P2
     - In all-pass the n terminal carries in = 2·α·Iin·(s/τ)/D, 15 µA at f0
       for a 15 µA input, not the 11 µA of the plan's list, and iz peaks at
       1.15·α·Iin in lowpass and highpass.
     - medium
     - The n branch of cdta_diff is biased for 15 µA at slow, where the
       constant-gm current falls to 0.65 of typical.
     - tran_ap at every corner, held by the project's row
       ap_thd_full_input (THD of OUTP at most 1% in all-pass where its phase
       passes -180°, with 15 µA peak). It reads 0.37%, 0.83% and 0.92% at
       tt, slow and fast in the run of commit f9ffd6b (extracted core).

Review of the first cut
-----------------------

The first cut, every block as schematic transistors, was read as netlists,
benches and figures, and the cases below were simulated on its sign-off
decks at tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - vref hung on an IREF copy and a MIM with its corner near f0: IREF
       reached OUTP with 16 A/A and the supply with 50 µA/V at f0, and vref
       carried two thirds of the output noise power there.
     - high
     - vref from a constant-gm unit of its own through a res_high_po and MIM
       low-pass with its corner under f0/10 at every corner. IREF sets only
       the quiescent currents of in_mux and out_mirror.
     - The project's rows reject_iref (at most 0.5 A/A) and reject_supply
       (at most 5 µA/V), 10 kHz to 20 MHz in bandpass and lowpass at every
       corner, and the noise rows. reject_supply is unmet and stands in
       ``signoff/pending``.
   * - 12
     - The p-branch pfet mirror of cdta_diff closes its diode through a
       gate resistor and a cascode with 37° of margin at tt, and no row
       covered it.
     - high
     - The gate resistor was shortened and the branch mirrors resized (see
       the design notes). Every diode loop that closes through a gate
       resistor or a cascode has a break point in stab.
     - The project's rows stab_dp, stab_dn, stab_dcp, stab_gm_nd,
       stab_mux_gp, stab_mux_gn2, stab_out_zc, stab_out_gpo and stab_out_kg
       (at least 45°) at every corner on the extracted core, and
       cdta_stab.pm_min_deg on the CDTA alone.
   * - 13
     - OUTP and OUTN DC in lowpass under mismatch had a σ of about 1.5 µA,
       10% of full scale, with no budget.
     - high
     - Budget of 3 µA at 3σ (1.5 µA design), cancelling pairs sized and
       drawn as matched pairs.
     - The project's rows offset_outp and offset_outn, every one of 30
       fixed-seed samples at tt within ±3 µA. offset_outp is unmet and
       stands in ``signoff/pending``.
   * - 14
     - The start-up figure voided the run of a dead core, so a removed
       start-up was no catch.
     - medium
     - Each case's bias current over that of a reference copy that the
       bench starts by force, on the whole filter with kit passives. A dead
       core reads about 0.
     - bias_startup and startup_supply at every corner; the planted fault
       startup_kick_gate (kick gates on the enable line) fails bias_startup.
   * - 15
     - The leaf schematics were written by a program from netlists, with no
       wire, and two sources described each block.
     - medium
     - Every leaf schematic drawn and wired by hand; the writer and its
       netlists deleted after a one-time netlist comparison.
     - ``make netlists``; the comparison is recorded in the design notes.
   * - 16
     - At fast, all-pass read -1.03 dB at 10·f0, and at ff, 1.62 V, 125 °C
       highpass and all-pass lost about 1 dB near 10·f0 where diode-side
       pfet cascodes left saturation.
     - high
     - in_mux's gn2 mirror shortened to L = 1.2 µm for bandwidth, and vref
       taken from a standard-Vt diode and one resistor so that Z stays clear
       of the z-output cascodes when hot.
     - func at every corner and the project's row function_low_supply
       (func at 1.62 V, which at fast is the crossing). Both read 9 at every
       corner in the run of commit 7b61463.

Review of the finished specification
------------------------------------

The landed IP was read as schematics, layout scripts, benches and figures,
and the cases below were simulated on its sign-off decks and on decks that
split the supply and the bias per block, at tt and slow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - OUTN followed the supply at 114 µA/V at 20 MHz at tt, through a MOS
       capacitor in out_mirror with its gate on vdd and its channel on the
       source of the OUTN cascode, and no row read OUTN.
     - high
     - out_mirror's capacitor on onm is a MIM to vss, and no MOS capacitor
       with a terminal on vdd hangs on a signal or cascode node.
     - The project's rows reject_supply and reject_iref, each judged on the
       worse of OUTP and OUTN, 10 kHz to 20 MHz, bandpass and lowpass, at
       every corner.
       In the run of commit f9ffd6b (extracted core) supply reads 10.1,
       17.3 and 9.4 µA/V at tt, slow and fast on the worse pin, down from
       114 at OUTN, and stands in ``signoff/pending``; IREF reads at most
       0.17 A/A.
   * - 18
     - Supply to OUTP (19.1, 23.9 and 17.0 µA/V at tt, slow and fast) is the
       small residual of larger paths that cancel: wells of wide pfet
       cascodes, drain junctions on zc, gpo, outp and outn, and gate-drain
       capacitance from gate lines that follow vdd.
     - high
     - out_mirror's currents halved and its cascodes drawn at 0.8 µm per µA
       on one shared drain; cdta_diff's cascodes from 320 to 240 µm at twice
       the branch current, with a MIM on vcn; the pgf gate line of bias_cgm
       held by 5.1 pF. cdta_diff is now the largest share.
     - reject_supply, and ``make supply-split``, which ripples one block's
       own supply feed at a time; each block's share before and after is in
       the design notes.
       reject_supply is unmet and stands in ``signoff/pending``.
   * - 19
     - All-pass THD at slow reached 2.15%, from class-A modulation of 76% in
       the n branch of cdta_diff and H3 of 1.39% in in_mux's p copy.
     - high
     - Six sink units on each input branch of cdta_diff (35% modulation at
       slow); in_mux at 15 µA a unit with larger matched pairs, a stronger
       booster and a wider cascode bias diode.
     - The project's row ap_thd_full_input (at most 1%) at every corner,
       with bp_thd, idd_typ, the offset rows and noise_integral for what it
       costs.
       It reads 0.37%, 0.83% and 0.92% at tt, slow and fast in the run of
       commit f9ffd6b, with idd_typ at 0.96 mA.
   * - 20
     - The loop row of the drawn CDTA was taken at typical bias at every
       corner, from ideal 10 µA sources.
     - medium
     - cdta_stab feeds the extracted CDTA from bias_cgm's schematic netlist
       at the corner, with out_mirror's input diode setting zc.
     - cdta_stab.pm_min_deg in the CDTA's own configuration at tt, slow and
       fast.
       In the run of commit f9ffd6b it reads at least 83.4° at every
       corner.
   * - 21
     - Output offset reached ±5 µA in the 30 samples and on other seeds,
       where every sample within ±3 µA needs σ of about 1.0 µA.
     - high
     - out_mirror's standing currents halved, its zc mirror, pb sources and
       outp sinks regular-Vt; cdta_diff's mirror tops at 64/1.6 µm; in_mux's
       gp mirror and sinks larger.
     - The project's rows offset_outp and offset_outn over 30 samples, and
       the stretch rows offset_outp_sigma and offset_outn_sigma, which print
       σ for the datasheet.
       In the run of commit f9ffd6b OUTN holds (σ 1.03 µA) and OUTP has one
       sample of 30 at +3.42 µA (σ 1.45 µA), which stands in
       ``signoff/pending``.
   * - 22
     - A pfet_01v8 at W = 0.42 µm, L = 20 µm failed BSIM4's parameter check
       at slow, unseen because sign-off runs with model checks off, and the
       model's block figures were taken at 2 MHz at every corner.
     - medium
     - The start-up trickle devices shortened into their bins (L = 10 µm in
       in_mux, two of L = 7 µm in series in out_mirror); the model's block
       figures taken at the corner's own f0.
     - ``make model-checks``, whose result is recorded in the design notes,
       and model_f0, with the model's block figures taken at the corner's
       own f0.
   * - 23
     - The datasheet allowed OUTP at vdd/2 + 0.3 V at 1.62 V, 125 °C
       (bandpass THD >1%), named the all-pass tone f0 and claimed OUTN
       holds ±3 µA.
     - low
     - Datasheet narrowed, no circuit change.
     - No bench; found on other decks.
