Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
its fix. Figures are from the schematic transistors at typical unless the
entry says otherwise, and name the bench that gave them.

Excess phase in the filter loop raised Q
----------------------------------------

The first whole-filter run (ac_bp at tt) gave Q = 1.086 and a bandpass peak
of +0.78 dB, and func failed all-pass by 1.007 dB at 1.6 MHz. The loop
Z, cdta_gm, X, R, n, cdta_diff, Z carried about 4.7° of excess lag at f0, and
for gm·R = 1 the effective Q is Q/(1 - φ). cdta_gm alone lagged 2.14° at
2 MHz: its pull path passed a pfet mirror and an nfet mirror of W = 128 µm,
L = 1 µm.

cdta_gm was changed to a folded cascode, so the pull path passes one short
nfet mirror and no pfet mirror. Its lag fell to 0.36° at 2 MHz with gm·R
still 1.009 (block bench), and the whole filter gave Q = 1.045 and a peak of
+0.49 dB (ac_bp at tt).

cdta_diff's n path lagged 1.33° at 2 MHz through its pfet mirror, whose
cascodes are wide for headroom at the fast corner. Shorter cascodes pushed the
gain of z/ip past 1% and cut r_z. The gate of each mirror's input top is now
fed through a res_high_po resistor, which adds a lead near f0 and carries no
DC current. A 13 kΩ resistor left 0.45° of lag but only 41° of margin in the
diode loop, so about 9 kΩ (L = 8 µm) was kept: 0.7° of lag and 46° of margin
(cdta_diff block bench at tt). With both changes the whole filter gave
Q = 1.033 and a bandpass peak of +0.40 dB (ac_bp at tt).

Two cheaper fixes were tried first and dropped. A 0.8 pF MIM from Z to X
inside cdta_gm, meant as a feed-forward lead, moved f0 down 4% and Q by
under 1%, because X swings as much as Z at f0. A C1/C2 ratio of 0.85 brought
Q to 0.995 but left the bandpass peak at +0.72 dB and the all-pass ripple at
1.0 dB, because the same C2 sets the gain of the numerator.

OUTN did not track OUTP at 10·f0
--------------------------------

func failed highpass at tt with OUTN/OUTP at 191.4° at 20 MHz. OUTP passed two
mirror stages in out_mirror and OUTN one, so OUTP lagged 18.4° and OUTN 6.9°
at 20 MHz. A MOS load capacitor at the source of the OUTN cascode now adds the
delay of the missing pfet stage, and the difference is 0.4° at tt and 3.3° at
fast (out_mirror block bench). The same work found the DC offset of OUTP
(-1.0 µA at tt): its cancelling sink did not see the copy error of the pfet
sources at low Vsd, and it is now fed from a replica branch of its own.

Notch depth under mismatch
--------------------------

ac_bs with its 30 fixed-seed samples gave a minimum of 16.4 dB against the
20 dB row. The in_mux copies used unit mirrors of L = 1 µm. Pairs of matched
devices simulated over 30 samples showed that the kit's mismatch model
depends almost only on L (about 4.3%/L(µm) for a pair, for nfet and pfet, and
nearly independent of W and gm/Id), so a larger W at the same L does not help.
The nfet mirror and copy devices went to L = 2 µm, which halved the block's
worst notch residual (6.9% to 3.9%). Longer pfet units cost too much
bandwidth at the fast corner (copy gain 0.44 at 20 MHz) and were not kept.
In cdta_diff the nfet mirror of the p copy went to W = 60 µm, L = 2 µm, which
halved the spread of z/ip against z/in (σ 2.23% to 1.14%), and a 2.5 kΩ gate
resistor sets its lag near that of the x route. The minimum over the 30
samples is now 22.8 dB and the typical notch 35.7 dB (ac_bs at tt).

The longer mirrors cost bandwidth that the all-pass case needs at the fast
corner, where 10·f0 is 23.8 MHz: func reads -1.03 dB there against ±1 dB, and
the row stands in ``signoff/pending``.

The loop-gain bench read a loop gain of -1
------------------------------------------

The first stab run refused loop p because its loop gain at 1 kHz was not
positive. The fixture drives iin with an AC source of 1 A for the transfer
benches, and the stab decks left it on, so the input signal swamped both
injections. The stab decks now set the input's AC magnitude to zero. The same
bench first found two transistors with their gate on gin in in_mux (the
common-gate device and its replica load), so it now breaks only the device
whose source is on the loop's input node.

The highpass sign check read the mirrors' lag
---------------------------------------------

func first checked the phase of OUTP at every function's reference frequency.
At fast, highpass at 10·f0 (23.8 MHz) lags 97° through six mirror stages, so
the sign check failed a circuit of the right sign. The sign of OUTP is now
checked at lowpass, bandpass, bandstop and all-pass references, where the
ideal phase lies within 6° of zero and swapped pins still show.

Headroom at the fast corner
---------------------------

At ff, 125 °C pfet_01v8_lvt |Vth| falls to about 0.2 V, so a low-voltage
cascoded pfet diode cannot hold both of its devices in saturation. The block
benches show the diode-side cascodes in in_mux (p1c) and out_mirror (poc)
0.09 V short at fast and at fast with 1.62 V. The whole filter run at this
crossing (``signoff sim signoff/risquad.toml func --corner fast --at vdd=1.62``)
reads cases_ok = 7: highpass is -1.11 dB and all-pass -1.02 dB near 10·f0,
while f0, Q (1.003) and the loop margins hold. The crossing stands in
``signoff/pending`` until the structure is changed.

Drawn schematics replaced the written ones
------------------------------------------

The first cut's leaf schematics were written by a program from SPICE
netlists, with every device joined by net labels only. Each leaf is now
drawn and wired in xschem, and the writer and the netlists it read were
deleted. Before that, the xschem netlist of each drawn schematic was compared
once with the netlist of the written one by a device, size and net
comparison script (deleted with the writer): bias_cgm, in_mux and cdta_gm
when each was drawn, cdta_diff (52 devices) and out_mirror (36 devices) in
the last pass. All five matched. Every change since then (the vref unit and
gate-line filters of bias_cgm, the gate resistors and branch mirrors of
cdta_diff) is made in the drawn schematic only.

vref followed IREF and the supply
---------------------------------

vref was a res_high_po and diode fed from an IREF copy, with a 1.8 pF MIM
whose corner sat near f0. IREF reached OUTP with 16 A/A at f0, the supply
with 50 µA/V, and vref carried about two thirds of the output noise power at
f0. vref now comes from its own constant-gm unit (q3 into rv1, rv2 and the
diode dv) and reaches the transconductor through rf (res_high_po,
W = 0.35 µm, L = 360 µm) and cv (MIM, 40 × 40 µm), a corner of 135 kHz at
tt and about 163 kHz at fast, under f0/10 at every corner. IREF enters
its copies through rif (L = 180 µm) into a filtered gate, and every bias
output gate line of bias_cgm is low-passed to vdd through L = 180 µm of
res_high_po and a pfet_01v8_lvt gate capacitor (W = 20 µm, L = 4 µm).

On the schematic (reject at each corner, 10 kHz to 20 MHz, worst of bandpass
and lowpass), IREF to OUTP fell to 0.062 A/A at tt, 0.061 at slow and 0.087
at fast, which meets its 0.5 A/A row. Supply to OUTP fell to 14.5, 17.6 and
13.7 µA/V and still misses its 5 µA/V row, peaking at 20 MHz. A split of the
reject deck that gave each block its own supply net showed the coupling
spread over the CDTA, out_mirror (11.2 µA/V peak, 4.1 at 10 kHz), in_mux
(7.7 µA/V peak in lowpass) and bias_cgm (11.2 µA/V), so no single filter
removes it. The noise bench at tt (schematic) then gave 39.2 pA/√Hz at f0 and
126.8 nA integrated from 10 kHz to 20 MHz, a dynamic range of 38.4 dB against
a 15 µA peak sine (73 pA/√Hz, 161 nA and 36 dB before).

The p-branch diode loop had 37° of margin
-----------------------------------------

stab, broken at the gate of each cascode-mirror diode that closes through a
gate resistor or a cascode, gave 37° at dp in cdta_diff (tt, schematic). The
9 kΩ gate resistor Rpi (L = 8 µm) and the cascode's drain capacitance made a
second-order loop near 100 MHz. Rpi and Rqi were cut to L = 2 µm, which gave
dp 49.1°, 54.1° and 54.2° at tt, slow and fast (the last on the extracted
core). The branch mirrors (Mpmi, Mpmo, Mqmi, Mqmz, Mqmc) then went from
W = 20 µm, L = 1 µm to W = 40 µm, L = 2 µm for matching, which raised dp to
62.7° but lowered the n-path pole: Q rose from 1.020 to 1.065 and the
bandpass peak from +0.36 to +0.71 dB (ac_bp at tt, schematic), and on the
extracted core to Q = 1.079 and +0.83 dB at tt and +1.03 dB at fast, where
func failed bandpass and all-pass at f0.

A lead MIM across R (30 × 30 µm, with C1 trimmed to keep C1 + C across R at
20 pF) brought Q to 0.974 and the peak to +0.07 dB at tt, but part of the x
copy then reached n through the capacitor: highpass read -1.7 dB at 10·f0 and
the notch 19.8 dB at fast. It was dropped. The mirrors went to W = 28 µm,
L = 1.4 µm, the middle of the three sizes tried (W = 24, 28 and 40 µm at
W/L = 20): Q = 1.034, peak +0.47 dB, notch 36.7 dB and dp 55.9° at tt on the
schematic, and Q = 1.046, peak +0.58 dB (tt) and +0.74 dB (fast), dp 56.6°
on the extracted core.

Start-up measured against a forced copy
---------------------------------------

The start-up bench divided each case by the 1 µs-ramp current and voided
its run when that current was low, so a dead core was no catch. It now runs
the whole filter with kit passives twice in one deck: each case, and a
reference copy that the bench starts by force, and the figure is the ratio of
the transconductor's bias currents. A first version kicked the reference copy
with a current into the beta-multiplier's nfet gate alone, and at slow that
copy stayed dead too, because the nfet cascodes were still off. The copy is
now kicked by current pulses out of the pfet mirror gate (pg) and the pfet
cascode gate (pcb), as the circuit's own start-up does. A dead core reads
about 0. The planted fault startup_kick_gate draws the kick transistors'
gates on the enable line, and bias_startup fails at slow, where the core then
stays off (at tt and fast it starts from leakage alone).

Crossings
---------

The whole filter's short benches were run once, outside CI, at the
crossings that the specification's ranges allow, with the extracted CDTA core
at commit 8e08578. The slow corner is itself the slow and cold crossing (ss,
1.62 V, -40 °C), so its figures come from that commit's signoff run. The ff,
1.62 V, 125 °C case ran as ``signoff sim`` at fast with vdd at 1.62 V. For tt
transistors against high and low passives, a tt run folder was copied and
its header pointed at the kit's high or low resistor and capacitor parameter
files before ngspice and the bench's figure script were run again by hand.

.. list-table::
   :header-rows: 1

   * - Crossing
     - func cases_ok
     - Least stab margin
     - startup ratio
     - Other figures
   * - ss, 1.62 V, -40 °C
     - 9
     - 59.6° (dp)
     - 1.000
     - zin: 333 Ω (p) and 236 Ω (n), over the 200 Ω stretch row
   * - ff, 1.62 V, 125 °C
     - 9
     - 58.6° (dp)
     - 1.000
     - zin: 127 Ω and 101 Ω
   * - tt, high R and C
     - 9
     - 57.7° (dp)
     - 1.000
     - f0 1.553 MHz, Q 1.042
   * - tt, low R and C
     - 9
     - 57.4° (dp)
     - 1.000
     - f0 2.566 MHz, Q 1.037

Before the bandwidth and vref repairs below, ff, 1.62 V, 125 °C read 7 cases:
highpass -1.25 dB at 23.5 MHz with its stopband at -26.1 dB at f0/10, and
all-pass -1.02 dB near 10·f0. This case is kept as the row
function_low_supply.

f0 over corners and temperature
-------------------------------

The untrimmed f0 follows 1/(R·C), and the four f0 spread rows stay out of
reach. Two more designs were simulated with ac_bp at tt, slow and fast, each
at -40, 27 and 125 °C, and then reverted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - View
     - Typical f0
     - Highest f0
     - Lowest f0
     - Q range
   * - 1, the design as it stands
     - extracted core
     - 1.972 MHz
     - 2.663 MHz (fast, -40 °C)
     - 1.461 MHz (slow, 125 °C)
     - 1.022 to 1.065
   * - 2, beta-multiplier resistor rb in res_generic_po
     - extracted core
     - 1.992 MHz
     - 2.741 MHz
     - 1.423 MHz
     - 0.997 to 1.095
   * - 3, transconductor pair four times wider
     - schematic
     - 2.534 MHz
     - 3.382 MHz
     - 1.925 MHz
     - 1.27 to 1.49

Attempt 2 made gm independent of the filter resistor's own spread. The kit
still lowers res_generic_po at the low resistor corner (44 against 48.2 Ω
per square), and its temperature coefficient is larger than that of
res_high_po, so gm rose at -40 °C where R·C already fell. It also breaks the
rule that the beta-multiplier is built on the same res_high_po as R.
Attempt 3 moved the pair towards weak inversion, where its gm follows the
bias current, which rises with temperature. At tt, f0 moved by -1.0% at
-40 °C and -2.3% at 125 °C (+2.6% and -6.4% before), but gm·R rose by 1.77
at typical, and bringing it back
with less current would take the tail under its 30 µA floor at slow. With
C1 = C2, f0 = Q/(2π·R·C1), so f0 can move against R·C only as far as Q moves
with it, and the on-chip trim of the later phase stays the fix.

All-pass peak at slow
---------------------

``make allpass-peak`` runs the filter in all-pass at slow with a 15 µA peak
at 0.71·f0 (1.097 MHz), where the plan puts the largest swing of the
transconductor's output, and meters that output into X. On the extracted
core the output swings +16.6 and -16.9 µA about its mean, against a plan
figure of 17.3 µA and a pair tail of about 38 µA at slow (six tail units of
the transconductor's 6.4 µA bias diode current, from the startup bench at
slow). The pair is therefore never steered fully to one side. The record
still shows 1.69% THD at the transconductor's output and 2.40% at OUTP, more
than the 1.11% that tran_ap gives where the all-pass phase passes -180° at
slow, so the distortion row of the all-pass case is not covered by that test
alone. No row judges this record.

Whole-filter start-up on a 1 ms ramp
------------------------------------

The plan kept the whole-filter start-up on a 1 ms supply ramp as a make
target, because a whole circuit at 1 ns steps would take half an hour a
corner. The startup bench now runs that case in CI at every corner, with the
whole filter, its kit passives and loads, at 1 µs steps, and a corner takes
about a minute. No separate make target is kept.

The drawn core coupled the supply into its signal nodes
-------------------------------------------------------

The first drawing of the CDTA core ran its metal3 trunks in netlist order,
so p, n, z, zc and dcp lay beside vdd and beside gate lines that follow vdd.
On the extracted core, supply to OUTP read 17.1 µA/V at tt against 13.0 on
the schematics (reject, worst of bandpass and lowpass), and a copy of the
reject deck with one supply source a block gave cdta_diff alone 15.5 µA/V.
The trunks were reordered so that every signal trunk has vss or a quiet bias
net beside it. vss tracks that only parted nets which all follow vdd were
removed again, because they loaded dp and dn unevenly and the p and n paths
cancel each other's coupling only while those nodes are loaded alike. For
the same reason the dp track stays beside dcp: a vss track between them
raised cdta_diff's share from 5.8 to 6.9 µA/V. After the change the
extracted core reads 13.25 µA/V at tt (13.0 on the schematics), 15.6 at slow
and 13.7 at fast, and cdta_diff's own share is 5.3 µA/V. The remaining
coupling is in the blocks themselves and stands in ``signoff/pending``.

A third attempt followed the supply ripple with per-block supply nets and
ammeters in a copy of the tt reject run (bandpass, commit fb0ebca, 19.0 µA/V
at its 20 MHz peak). Near f0 the largest share came from the CDTA's bias
current: ib_diff carried 2.7 µA/V of ripple above 1 MHz, because the
filtered gate line pgf of bias_cgm's output mirrors kept 21 mV/V of ripple
against vdd. Its MOS filter capacitor to vdd (W = 20 µm, L = 4 µm) is small
next to the line's gate-drain and wire capacitance to other nodes. With all
four filter capacitors at W = 80 µm, the response at 3 MHz fell from 13.0 to
7.9 µA/V, but the 20 MHz peak did not fall. That peak comes mostly from
out_mirror, where the drain junctions of the wide output cascodes sit in
vdd's n-well. Putting every pfet cascode of out_mirror on its own source
(Mp1c alone left a systematic +1.18 µA at OUTP, so its diode-side partners
were tied too) together with the larger capacitors gave 17.2, 22.1 and
17.2 µA/V at tt, slow and fast in a full run, against 19.0, 23.9 and 16.9.
The same change moved OUTN against OUTP by 191° at 10·f0 in highpass at
fast, which fails func there, so it was not taken. Moving the whole of
out_mirror onto a quiet supply in the same copy left 2.5 µA/V at 20 MHz,
and moving only the pfet bodies there raised it to 59 µA/V, because the
junctions of the diode-connected pfets are what hold their gates on vdd.
The remaining ripple is spread over many junction and gate capacitances in
out_mirror and cdta_diff.

The same pass tightened the track and trunk pitches, merged the p and n
cascodes into one common-centroid array and put Rcn under the trunks. The
core fell from 21,364 to 15,118 µm² (cdta_diff 10,982 and cdta_gm 4,136 µm²,
``signoff run signoff/cdta.toml``), still above the plan's 10,000 µm².

Bandpass THD at fast crept over 1%
----------------------------------

The first whole-filter run with the drawn core read 1.03% THD in bandpass at
fast (tran_bp, 10 µA peak at f0) against the 1% row, which the first cut had
met at 0.87% on the schematic. Metering the CDTA's zc output and the n
terminal in a copy of the fast run gave 0.54% on both, 0.87% at OUTN and
1.04% at OUTP, so out_mirror added most of it. Its zc input diode ran at
15 µA for a 5.4 µA peak, and the several hundred femtofarads on zc (the
CDTA's wide output cascode and the mirror gates) draw a current that follows
1/gm of the diode, which swings with the signal. Every device of out_mirror
but its reference diode and its start-up trickle was drawn at twice its
width, so the block runs at twice the current at the same densities: OUTP
THD fell to 0.65% at fast and 0.29% at slow (0.66% in the metered copy; 0.75%
at 1.5 times the current). The price is supply current (0.82 mA at tt in
the run of commit 9797226, 0.70 mA before) and a larger share of the output
offset from out_mirror.

Highpass and all-pass lost 1 dB near 10·f0 at fast
--------------------------------------------------

At fast the whole filter read highpass -1.11 dB at 24.1 MHz and all-pass
-1.02 dB at 20.9 MHz, just over the ±1 dB of the func row. Ammeters placed
in a copy of the fast run between in_mux and p, and between the CDTA's zc
and out_mirror, split the excess phase at 21.6 MHz into 57° in in_mux's p
copy, 34° from p to zc and 28° in out_mirror. Nearly all of in_mux's share
was the gn2 node, where the nfet mirror diode and its three copies (p, x and
x2) sat at W = 8 µm, L = 2 µm. Shortening those four devices moves the pole
up, but the p and x copies set the notch, and the kit's mismatch grows
mainly with shorter L. In 30-sample ``signoff sim`` runs at tt of
uncommitted working copies of commit 351a5db, the least mismatch notch read
26.3 dB at L = 2 µm, 26.0 dB at L = 1.5 µm, 25.0 dB at L = 1.2 µm and
21.4 dB at L = 1 µm. The mirror is now W = 4.8 µm, L = 1.2 µm, and the zn
path's dummy stage (Mzcg and the two gate loads on za) was scaled with it so
that zn still lags as p and x do. In the run of commit 8e08578, all-pass
reads -0.62 dB at 10·f0 at fast and -0.90 dB at ff, 1.62 V, 125 °C, and the
least mismatch notch, on a fresh draw of samples, reads 24.0 dB.

vref rose with heat and closed the z cascodes
---------------------------------------------

At ff, 1.62 V, 125 °C highpass leaked -26.2 dB at f0/10 against the -30 dB
of its shape (``signoff sim`` of commit 351a5db). vref was an lvt diode's Vgs plus the constant-gm current through
two 56 µm res_high_po segments. That current times a res_high_po resistance
goes as 1/(µ·R), which grows with temperature, and it outweighed the diode's
falling Vgs. vref therefore read 0.89 V at slow and 1.18 V at fast with
1.62 V, and Z follows vref. The z-output pfet cascode of cdta_diff then had
74 mV across it and left saturation, so the z output resistance fell and
the stopband leaked. vref now comes from one 56 µm segment and a standard-Vt
nfet diode, whose Vgs falls faster with heat. It reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - vref at 1.62 V
     - vref at 1.98 V
     - z cascode Vds at 1.62 V
     - gm tail Vds at 1.62 V
   * - tt
     - 0.909 V
     - 0.928 V
     - 433 mV
     - 217 mV
   * - slow
     - 0.870 V
     - 0.888 V
     - 547 mV
     - 180 mV
   * - fast
     - 1.015 V
     - 1.038 V
     - 206 mV
     - 280 mV

These are operating points of the schematic with the extracted core, from
an op probe run by hand at commit 7b61463. In the run of commit 8e08578 the
highpass stopband at the crossing reads -34.2 dB at f0/10, and func meets
all nine cases at every corner and at 1.62 V.

Output offset
-------------

The offset rows hold OUTP and OUTN DC in lowpass with no input over the 30
fixed-seed samples at tt. With the branch mirrors of cdta_diff at L = 1.4 µm
they read -3.16 to +3.97 µA (σ 1.96) and -4.35 to +3.15 µA (σ 1.84). A
rerun of the samples with mismatch left only in one block (mismatch_factor
set to 0 inside every other block) gave σ 0.96 µA from cdta_diff, 0.95 from
in_mux and 0.77 and 1.09 (OUTP, OUTN) from out_mirror, and a systematic
+0.44 and -0.43 µA. cdta_diff's share sits in its z and zc output pairs,
which carry the 30 µA quiescent currents of both branches; longer devices
there lower the n-path pole that sets Q, so they stay at L = 1.4 µm.

in_mux's bias sinks went to W = 16 µm, L = 4 µm, the zn cancel source got a
diode of its own so that only two devices load the large node, and the gp
mirror got W = 10 µm, L = 0.8 µm with 4.9 kΩ of res_high_po in each source.
Its share fell to σ 0.53 µA and its systematic part to zero. The gp source
resistors spend headroom at slow (the common-gate input's margin falls from
93 to 65 mV), and all-pass THD at slow rose from 1.11% to 1.74%. The same
pass moved in_mux's MOS load caps on za from vdd to vss, which took in_mux's
own supply coupling from 8.9 to 0.85 µA/V.

A version of out_mirror with res_high_po in every quiescent source (about
0.15 V, gm·R about 1.3) and longer cancelling devices cut its share to σ 0.49
and 0.30 µA and brought the whole filter to σ 1.14 and 1.21 µA with one
sample outside ±3 µA at each pin, and it passed func at fast. At slow its
signal mirrors left saturation on the class-A peaks: bandpass THD rose to
1.53% against the 1% row and all-pass to 4.47%. It was not taken. A variant
with lighter degeneration on the signal mirrors was not run through the
benches.

In the run of commit 9797226, with in_mux as above and out_mirror at twice its
current, the rows read -4.62 to +5.14 µA at OUTP (7 samples outside ±3 µA)
and -3.37 to +3.05 µA at OUTN (2 outside). The one-block reruns of those
samples give σ 1.67 µA from out_mirror, 0.82 from cdta_diff and 0.55 from
in_mux, so out_mirror's cancelling pairs are the next work.

Removing one resistor from bias_cgm changed the order of the mismatch
draws, so the samples of commit 7b61463 are a fresh draw and cannot be
compared one by one with the earlier ones. In its run the rows read -4.97 to
+4.93 µA at OUTP (9 samples outside ±3 µA, standard deviation 2.69 µA) and
-3.53 to +3.54 µA at OUTN (3 outside, 1.76 µA). With in_mux changed alone,
the samples were the same as before to the last digit.

A copy of the 30 tt samples with mismatch left only in chosen devices of
out_mirror (every other device wrapped in a subcircuit with mismatch_factor
at 0) split its share by group:

.. list-table::
   :header-rows: 1

   * - Devices
     - σ at OUTP
     - σ at OUTN
   * - zc diode and its copies (Mzm, Mfn, Mn1a, Mn1b)
     - 1.28 µA
     - 1.39 µA
   * - gpo mirror (Mpo, Mp1a, Mp1b)
     - 0.97 µA
     - 0
   * - outp cancel sinks (Mkd, Mp2a to Mp2c)
     - 0.84 µA
     - 0
   * - outp cancel source and cascodes (Mks, Mksc, Mkc, Mp2d)
     - 0.54 µA
     - 0
   * - zc quiescent source (Mzcb, Mzcbc)
     - 0.43 µA
     - 0.43 µA

The first two groups carry the signal, and their gate area sets the zc and
gpo poles that the func row needs at fast. The outp cancel sinks carry only
quiescent current, so they were drawn at W = 32 µm, L = 4 µm. Their larger
gate capacitance slowed kg, which then no longer cancelled the supply ripple
that reaches gpo through the same pb bias. With it and the larger filter
capacitors, supply to OUTP read 27.4 µA/V at tt, against 20.8 µA/V with the
capacitors alone in the copied run. That change was not taken either.


The output mirror's own supply paths and offset
-----------------------------------------------

out_mirror's MOS lag capacitor on onm (an nfet_01v8_lvt, W = 20 µm,
L = 6 µm) had its gate on vdd and its channel on the source of the OUTN
cascode, and it alone took supply to OUTN to 114 µA/V at 20 MHz at tt. It
is now a MIM capacitor to vss. The output mirror's currents were then
halved, so that no branch stands more than the 15 µA peaks need, and every
pfet cascode was drawn at 0.8 µm per µA as two fingers on one shared drain,
which leaves the least junction on zc, gpo, outp and outn. The halved
currents alone raised bandpass THD at fast to 1.14%; the narrower cascodes
brought it back to 0.46%, 0.49% and 0.80% at tt, slow and fast.

The offset of out_mirror sits in its zc and gpo mirrors and in the outp
cancel sinks. The kit's Vt mismatch slopes (vth0_slope) are 5.9 against
13.9 mV·µm for regular-Vt and lvt pfets, and 3.4 against 5.5 mV·µm for the
nfets, so the zc mirror, the pb sources and the outp sinks were drawn as
regular-Vt devices. The gpo mirror
stays lvt, because at slow a regular-Vt gpo mirror put gpo at 0.33 V and
raised all-pass THD to 2.72%. With both steps, out_mirror's own share of
supply ripple at 20 MHz (``make supply-split``, tt) fell from 15.1 and
115 µA/V at OUTP and OUTN to 3.9 and 3.1 µA/V, and the offset run at tt on
the sign-off draw met ±3 µA at both pins (σ 1.32 and 1.28 µA) with
cdta_diff, in_mux and bias_cgm as on commit 8ef7b61. A second draw (seed 7)
left three samples outside, so the offset rows are not held with margin.

Attempts that widened the zc and gpo mirrors for gate area (zc nfets at
W = 8 µm, L = 2 µm with the gpo pfets at W = 16 to 24 µm, or narrower
zc mirrors with the outp sinks at W = 12 µm, L = 3 µm) brought σ to about
1.0 to 1.1 µA at both pins, but each slowed the zc or gpo pole so that func
failed highpass at 10·f0 at fast, 1.62 V (-1.7 to -2.4 dB, and OUTN against
OUTP at 195°). The mirrors' gate area is therefore capped by the highpass
case, and the rest of the offset must come from cdta_diff and in_mux.

in_mux at the all-pass peak
---------------------------

At slow in all-pass, the 15 µA peak drove in_mux's input common-gate device
Mcgin to a Vds of 17 mV, deep in triode, because the degeneration resistors
of the gp mirror spent its headroom. With those resistors halved (L = 14 to
7 µm) the p copy read 0.72% THD and OUTP 1.42% at slow. Its distortion at
f0/10 is only 0.17%, so it comes from mirror poles that move with the
current at 75% modulation rather than from the static curve.

in_mux now runs at 15 µA a unit from bias_cgm (ib_mux), with the gp mirror
at W = 15 µm, L = 1.2 µm, its bias sinks at W = 24 µm, L = 6 µm, and the
booster Mbst twice as wide, which lowers iin by about 30 mV and keeps Mcgin
in saturation at slow. In a bench of in_mux alone at the whole filter's DC
levels, the p copy's THD at slow, tt and fast went from 0.72%, 1.05% and
2.81% to 0.28%, 0.40% and 1.35%, and its own offset spread did not grow.
The whole filter did not follow at slow: with the cleaner copy, all-pass THD
there rose from 1.40% to 1.70% (the p copy's distortion had partly cancelled
that of cdta_diff's class-A branch), while fast fell from 1.87% to 1.29%.
The remaining H2 at fast comes from the gp mirror's low-voltage cascode, in
triode at ff, 125 °C where the lvt pfet's Vth is under the cascode's Vdsat.
The larger mux current raised idd at tt from 0.82 to 0.91 mA and took stab_in
from 62° to 52° at tt (49° at fast). Attempts not taken: a shorter gn2 mirror
(L = 0.8 µm) for little gain against notch mismatch; 12.5 µA a unit (p copy
1.64% at fast); degeneration at L = 14 µm with 15 µA (3.55% at slow, Mcgin
in triode); half-width cascodes with a lower pc (1.79% at slow in the whole
filter).

On the merged filter (commit ece8b0d) all-pass THD read 0.50%, 0.77% and
1.03% at tt, slow and fast. At fast the gp mirror's cascode Mp1c sits at a
Vds of 0.12 V against a Vdsat of 0.29 V, because Mp1a's Vsg there (0.476 V)
is less than the two saturation voltages of the diode side need. Widening
the cascode bias diode Mpcd from 1 to 1.2 µm gives Mp1c more room and reads
0.37%, 0.83% and 0.92% (tran_ap on commit f9ffd6b), so it was taken. A wider
Mpcd trades slow for fast further (1.3 µm: 0.87% and 0.93%; 1.7 µm: 1.71%
and 0.74%, in scratch decks that rank variants but read a few hundredths off
the bench), because every bias change moves the diode side's room at fast
and at slow alike. A cascode bias that follows Vdsat over the corners would
be the next step.

bias_cgm's gate-line capacitors
-------------------------------

The bias share of supply ripple comes from bias_cgm's output gate lines,
which are held to vdd by MOS capacitors so that the mirrors' gate-source
voltage stays quiet. Rippling bias_cgm's own feed at tt with every line
capacitor at 0.5, 1.3, 2.5 and 5 pF gave 6.3, 3.7, 2.2 and 1.8 µA/V at OUTP
at 20 MHz, and pgf alone at 5 pF gave 1.75 µA/V, so only pgf matters for
the supply. The IREF copy line prf matters for reject_iref instead: at 0.5 pF
it read 0.157 A/A at tt, at 2.5 pF 0.116. pgf is therefore held by 5.1 pF
(W = 96 µm, L = 8 µm), prf by 2.5 pF and pcbf and pcrf by 0.54 pF. These are
MOS capacitors at about 6.6 fF/µm², so they add about 1,000 µm² of gate area
against the earlier lines and take none of the MIM budget, which C1 and C2
fill. Four 5 pF capacitors would have taken 3,070 µm² of gate, or half the
MIM budget as MIM.

Devices outside their model's range
-----------------------------------

Sign-off runs with BSIM4's parameter checks off, so a device sized outside
its model bin runs silently. ``make model-checks`` runs the whole filter,
every leaf in its sign-off view, once at tt, slow, fast and the fast 1.62 V
crossing with the checks on, and fails on any device whose model refuses
it. Its first run, on commit 8ef7b61, found two fatal devices at slow: the
start-up trickle devices XMncs of in_mux and out_mirror (pfet_01v8, W =
0.42 µm, L = 20 µm), whose bin gives a negative Pclm there. Both are now
shorter (L = 10 µm in in_mux, two devices of L = 7 µm in series in
out_mirror), and on commit 375b825 the run reads no device outside its
model's range at any corner.

Warnings remain: none at tt, 20 devices at slow and 146 at fast and at the
crossing. Every one is a parameter of the kit's own bins (Eta0 or Pdibl2
negative in the nshort and nlowvt bins, A2 above 1 and Pdibl1 negative in
pshort_model.32), which the standard cells of the decoder and the
testbench's buffers draw as well. BSIM4 clamps or accepts these values and
runs on, so no device was resized for them.

Supply ripple per block
-----------------------

``make supply-split CORNER=...`` feeds each block instance from its own
supply source and ripples one feed at a time, first the whole supply and
then each block alone, in bandpass and in lowpass. The table gives the
largest bandpass response from 10 kHz to 20 MHz at OUTP and OUTN in µA/V,
on commit 8ef7b61 (before) and on commit ece8b0d (after), with the CDTA
core extracted and the other blocks as schematics. The shares are phasors
that partly cancel, so they do not add to the whole-filter figure.

.. list-table::
   :header-rows: 1

   * - Supply fed to
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - Whole filter
     - 19.1 / 114
     - 9.9 / 9.4
     - 23.9 / 110
     - 17.3 / 16.5
     - 16.9 / 114
     - 9.0 / 8.8
   * - out_mirror
     - 15.1 / 115
     - 3.9 / 3.2
     - 16.6 / 114
     - 4.4 / 5.1
     - 14.1 / 115
     - 3.9 / 3.3
   * - cdta_diff
     - 7.1 / 7.5
     - 7.6 / 7.9
     - 10.8 / 11.4
     - 12.5 / 13.2
     - 5.5 / 5.9
     - 7.2 / 7.4
   * - bias_cgm
     - 6.3 / 7.0
     - 1.7 / 1.7
     - 8.6 / 9.1
     - 2.3 / 2.2
     - 5.1 / 5.8
     - 2.0 / 1.9
   * - in_mux
     - 1.1 / 1.1
     - 0.9 / 0.9
     - 1.5 / 1.5
     - 1.6 / 1.6
     - 1.4 / 1.4
     - 1.1 / 1.1
   * - risquad_ctrl
     - 0.6 / 1.0
     - 0.7 / 0.8
     - 0.5 / 1.1
     - 0.7 / 0.8
     - 0.7 / 0.9
     - 0.8 / 0.9
   * - cdta_gm
     - 0.5 / 0.5
     - 0.5 / 0.5
     - 0.4 / 0.4
     - 0.4 / 0.4
     - 0.7 / 0.7
     - 0.7 / 0.7

out_mirror's share fell most, from the MIM capacitor that replaced the MOS
capacitor on onm and from cascodes drawn at 0.8 µm per µA on one shared
drain. bias_cgm's share fell with the larger capacitor on its pgf gate line.
cdta_diff is now the largest share and rose at slow (10.8 to 12.5 µA/V at
OUTP), because its branch current doubled for all-pass linearity while its
pfet cascodes only went from 320 to 240 µm. In a copy of the bench that
rippled one group of cdta_diff's supply terminals at a time (tt, 20 MHz,
OUTP, before the mirror tops were lengthened), the mirror-top sources and
wells gave 14 µA/V, the cascode wells 23 µA/V at the opposite phase, the
pb-fed booster loads 24 µA/V and the vcp branch 4 µA/V, which cancel to
about 5 µA/V. A 2 pF MIM from vcn to vss took its 20 MHz share at tt from
4.5 to 4.0 µA/V. reject_supply stays unmet (see ``signoff/pending``).

cdta_diff's class-A branches at the all-pass peak
-------------------------------------------------

At slow one ib_diff unit is 6.75 µA, and with three sink units the n branch
of cdta_diff carried the 15.2 µA all-pass peak on about 20 µA, a modulation
of 76%. Each input branch now has six sink units, its nfet copy mirror twice
as wide and its pfet cascodes at 240/1 µm, so the branch stands 42.5 µA at
slow and the peak is 35% of it. A fit of zc's current to the p and n
terminal currents and their derivatives, in a copy of the tran_ap deck with
ammeters on those nodes, leaves cdta_diff's own H2 at 0.04% at tt, 0.13% at
slow and 0.07% at fast. The rest of the output distortion enters through p
and n from in_mux and the cdta_gm loop.

The doubled current doubled the z to zc offset of the mirror tops, so they
went from 56/1.4 µm to 80/2 µm. On the merged filter that lag lifted the
bandpass peak at fast to 1.013 dB and the all-pass to 1.023 dB, and func
failed two cases there; the 2 pF vcn capacitor was not the cause (removed,
the same figures). At 64/1.6 µm the peak at fast is 0.82 dB and func holds
at every corner and at the fast 1.62 V crossing.

The price is headroom. An operating-point deck of the whole filter on the
schematics (lowpass, commit ece8b0d) puts the mirror tops 26 to 29 mV past
saturation at slow and 9 to 20 mV at ff, 1.62 V, 125 °C, and the input
cascodes 42 mV at that crossing, against the 50 mV of the architecture's
headroom budget. On the diode side of each mirror, the top and its cascode
share what the top's Vsg leaves over both Vdsat, about 0.574 - 0.358 -
0.165 V = 51 mV at that crossing; the cascode gate vcp only moves it between
them. Wider tops lower Vsg faster than Vdsat (8 mV left at W = 128 µm), and
regular-Vt tops pull dp down until the input common gate Mcgp leaves
saturation at slow. Only the cascode's Vdsat is free: at 240/0.5 µm with
Mcpd at W = 3.6 µm every top and cascode sits 22 mV or more past saturation
at the crossing and 54 mV or more at slow, func holds, but supply to OUTP at
tt rose from 10.1 to 11.6 µA/V and all-pass THD at slow from 0.77% to 0.99%.
At 240/0.75 µm supply read 10.7 µA/V with the tops still at 9 mV. None of
these was taken. The branch current rises 2.5 times from slow to fast (38 to
95 µA); about 78 µA at fast would give the missing margin, which needs sink
units fed from a bias in bias_cgm that rises less at fast. func at the
1.62 V crossing is the row that shows the present margin holds. Earlier
attempts not taken: cascodes at 240/0.5 µm with Mcpd at W = 3.2 µm (all-pass
THD 1.09% at fast); tops at 112/2.8 µm (offset share σ 0.58 µA, but Q at tt
1.13).

In the sign-off run of commit f9ffd6b, with the blocks above and in_mux's
wider cascode bias diode, all-pass THD reads 0.37%, 0.83% and 0.92% at tt,
slow and fast and bandpass THD 0.27%, 0.22% and 0.55%. The linearity cost
supply current (idd at tt from 0.82 to 0.96 mA against the 1.1 mA limit)
and noise: the integrated output noise at tt rose from 131.8 to 156.4 nA, so
the dynamic range under a 15 µA peak fell from 38.1 to 36.6 dB, further from
the plan's 40 dB. OUTN now holds the offset row (σ 1.03 µA); OUTP has one
sample of 30 at +3.42 µA (σ 1.45 µA).

Real-number model
-----------------

model/risquad_model.sv holds the node equations of the Topology section of
the plan, with every block figure that the plan names: gm, the tracking
factors from p and n to z and to zc, the p and n input resistances, the
conductance and capacitance of nodes Z and X, R, C1, C2, the five copy gains
of in_mux and the two gains of out_mirror. The model bench simulates the
whole filter at the corner for its operating point and its bandpass f0, then
each block alone with its own copy of bias_cgm (the other bias outputs held
at their operating voltages) and its ports held at the same voltages. Each
gain is the in-phase part at 2 MHz, and the quadrature parts of gm and of
the p and n tracking factors give their lags. The quadrature parts of every
admittance on Z and X go into C2 and C1, so the caps of the blocks, the
wires and the resistor's body count into them. The top level's own R, C1, C2
and wire loads are copied out of spice/risquad.spice into the passives deck,
so the model follows the netlist.

In the signoff run of commit 9235afe, and in `make model-records` on the
same tree, the model bench (model against the extracted core) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Circuit f0
     - Model f0
     - Error
     - gm
     - αn
     - Lags of gm, p, n
     - C1, C2
   * - tt
     - 1.9616 MHz
     - 1.9534 MHz
     - -0.42%
     - 247.2 µS
     - 1.0015
     - 0.85, 4.95, 3.14 ns
     - 20.22, 20.40 pF
   * - slow
     - 1.5854 MHz
     - 1.5776 MHz
     - -0.49%
     - 222.6 µS
     - 0.9956
     - 0.97, 5.95, 3.07 ns
     - 22.62, 22.81 pF
   * - fast
     - 2.3997 MHz
     - 2.3902 MHz
     - -0.40%
     - 266.2 µS
     - 1.0019
     - 0.79, 4.33, 3.19 ns
     - 17.94, 18.12 pF

The model's Q was 5% low
~~~~~~~~~~~~~~~~~~~~~~~~

The first model took only the in-phase parts of gm and of the tracking
factors, so it left out the excess phase of the filter loop (at tt, -0.61°
in gm, -2.26° in αn and -3.56° in αp at 2 MHz). Its Q read 0.985 at tt
against 1.040 for the circuit, and its bandpass peak +0.08 dB against
+0.58 dB. Each of those three figures now also gives a time, T = -Im/(Re·ω)
at 2 MHz (0.85, 3.14 and 4.95 ns at tt). The transconductor's current and
the n branch current are first-order states behind their lags. A lag under
0.4 of the 1 ns step would leave the Runge-Kutta step's stable region, so it
is taken as instant. None of the three corners has one.

The p branch first got a lag too. It is the direct path from the input to z,
and a 4.95 ns pole took highpass down by 1.44 dB at 10·f0 and all-pass by
1.07 dB at 14 MHz in the model records, where the circuit holds both within
1 dB. The circuit's phase there comes from poles far above f0, so the p
branch now takes its phase as a delay of the input copy, read from a short
history of the input. With that, the tt model reads Q 1.037 and a peak of
+0.50 dB, its f0 lies 0.42% under the circuit's (0.28% without the lags),
and every code holds its shape. Its bandstop notch reads 32.7 dB against
38.8 dB for the circuit (41.5 dB without the lags), because one lag or delay
per branch only roughly follows each path's phase near f0. The inductive
rise of the n terminal (25.4 + j27.8 Ω at 2 MHz, 0.4° on R) is left out. Use
the datasheet's tables, not the model, for notch depth, noise and
distortion. These tt figures come from the model bench and the records
script on the working trees that became commits 0bc251c and 9235afe.

The model's f0 moved with its sweep grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first testbench measured each tone by correlating over the nearest
whole number of steps to four periods. A record that ended off a whole
period left an error of about 1e-3 dB, which is as large as the fall of a
Q = 1 peak over one step of a 200-a-decade grid, so the parabola fit of the
peak moved with the grid: 1.9675 MHz from a coarse grid and a fine one
against 1.9603 MHz from one grid of 200 a decade, at tt (the model bench of
commit c46bb3c and the first records run on its tree). The testbench now fits
a sine and a cosine by least squares over the samples it has, which is exact
for any length. On the working tree that became commit bb34764, the same tt
parameters gave 1.95617 MHz from four grids of 50 to 800 points a decade.

The model read another corner's parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A check of the model with ideal blocks read highpass 14% high at 0.5 MHz,
where a step-by-step replica of the same equations outside Icarus gave the
exact answer. Icarus looks for an include in the working folder before the
-I folders, and the check ran from a folder that held the tt parameters.
tools/model.tcl now compiles from the folder of the include it means.

The direct and integrated paths were half a step apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decoder bench read the model's all-pass at 0.988 at 8 MHz with the design
parameters. The testbench held each input value from half a step before the
model's step, so the copy into p reached z half a step late against the
integrated path through X. The testbench now sets each value half a step
ahead to its value at the model's step, and the model takes the input as a
straight line across the step in its Runge-Kutta stages. With ideal blocks
all-pass reads 1.000000 at 0.5, 2 and 8 MHz and highpass 0.06512 at 0.5 MHz
(0.0652 from s²/D).

Model records
~~~~~~~~~~~~~

`make model-records` sweeps every code and EN low through the model from
10 kHz to 20 MHz at each corner (and to 10·f0 where that lies higher), holds
each to the shapes of the func bench, and records 1 ms of a 10 µA bandpass
tone at the model's f0. At commit 9235afe it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model f0, Q
     - Lowpass at 10 kHz
     - Bandpass at f0
     - Highpass at 10 kHz
     - Bandstop at f0
     - All-pass, 10 kHz / f0 / 20 MHz
     - 1 ms tone, 10 µA peak
   * - tt
     - 1.9535 MHz, 1.037
     - +0.06 dB
     - +0.50 dB
     - -44.35 dB
     - -32.72 dB
     - -0.00 / +0.36 / -0.34 dB
     - 10.590 µA
   * - slow
     - 1.5778 MHz, 1.018
     - -0.03 dB
     - +0.28 dB
     - -44.56 dB
     - -28.73 dB
     - -0.09 / +0.08 / -0.59 dB
     - 10.327 µA
   * - fast
     - 2.3902 MHz, 1.039
     - +0.07 dB
     - +0.60 dB
     - -43.63 dB
     - -36.34 dB
     - +0.00 / +0.50 / -0.27 dB
     - 10.713 µA

Every code and EN low held its shape at every corner, with no miss.

The tone's amplitude, taken over nine windows of 100 µs, stays within 0.01%
over the record. Its THD to the fifth harmonic reads 0.001% to 0.012%, the
floor of the measurement, because the model is linear.

The planted fault outn_mirror_width draws out_mirror's second OUTN unit
mirror at half its width. The model bench at tt on a patched copy of commit
c46bb3c read g_outn -1.498 against -2.003. In the signoff run of commit
9235afe the faults check caught it in function_typ, which read 4 of 9 cases
at tt.

Decoder bench, reset test and flow
----------------------------------

The logic bench drives the model and a separate instance of the decoder's
RTL through every code with EN high and low. It compares all eleven decoder
outputs with the routing table, and checks the model's response at DC, f0/4,
f0 and 4·f0 against the ideal shape of each function with tolerances that
every missing or extra copy breaks by several times. It makes 264 checks.
The planted fault logic_allpass_x routes copy x twice in all-pass and never
x2. On a patched copy the bench failed three checks (c_x2, cb_x2, and
all-pass at 2 MHz, which read 0.0119), and in the signoff run of commit
9235afe the faults check caught it with three failures.

The reset test starts the decoder with sel and en unknown, then drives en
low with sel unknown, then runs every sel with en low, on the RTL and on the
synthesised netlist with the kit's functional cell models (FUNCTIONAL and
UNIT_DELAY defined, without power pins because the netlist leaves them
unconnected). No output stays unknown after en goes low in either view. At
power-up, with en unknown, the netlist shows all eleven outputs unknown and
the RTL one (bias_en). That state is printed and not judged.

The flow script runs the stock OpenROAD flow on the RTL with its own Yosys
(slang front end), on a 50 µm die. An earlier try at a core utilisation of
20% gave a 25 µm die, too narrow for the stock grid's met4 straps
(PDN-0185). The pins are timed against a 10 ns virtual clock with at most
30% of the period on each side and zero minimum delays, at the ss 1.60 V
-40 °C and ff 1.95 V 100 °C libraries, with a 5% derate. The flow's metrics
give only the worst slack over both corners, so a hook after its final
report records each corner's setup and hold slack. In the signoff run of
commit 9235afe the routed decoder had no violation, and its worst slack was
0.962 ns at slow and 0.322 ns at fast, both hold (setup slack 1.76 and
3.34 ns in the first run of the flow bench, at commit c0a65a7).
