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
