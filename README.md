# risquad

risquad is a current-mode universal biquad filter IP for a mixed-signal
microcontroller on SKY130. It filters a sensor current ahead of the ADC with a
natural frequency of 2.0 MHz and a Q of 1, and a 3-bit select makes it a
lowpass, bandpass, highpass, bandstop or all-pass. It runs from 1.62 to 1.98 V
and from -40 to 125 °C.

One current-differencing transconductance amplifier (CDTA), one grounded
res_high_po resistor R and two grounded cap_mim_m3_1 capacitors set the
response. The CDTA's transconductance comes from a constant-gm beta-multiplier
built on the same res_high_po as R, so gm·R is a ratio of like resistors and
Q stays put over process and temperature while f0 tracks R·C.

```
                 sel[2:0], en
                      |
               +--------------+  c_*, cb_*
               | risquad_ctrl |------------------+
               +--------------+                  |
                                                 v
 iin ---> in_mux: regulated input, five half-scale copies, steered
            | +p            | +x, +x2, -xn            | -zn
            v               v                         v
         +-----------------------------------------------+
         |  cdta_diff          z = ip - in  --> Z --+ C2 |
         |  p     n <---+                           |    |
         |              R       cdta_gm: x = gm·(Vz - Vref)
         |              +------ X <-----------------+    |
         |                      + C1                     |
         +--------------------------|--------------------+
                                    zc
                                    v
                               out_mirror ---> outp = +2·izc, outn = -2·izc

 bias_cgm: constant-gm beta-multiplier on res_high_po (cdta_diff, cdta_gm),
           IREF mirrors (in_mux, out_mirror), vref, start-up, EN power-down
```

## Results

The figures below come from one `signoff run signoff/risquad.toml` of the
tree at commit 8e08578 on 24 December 2026. The CDTA core (cdta_diff and
cdta_gm) is simulated from its extracted Magic layout. The other blocks are
schematic transistors netlisted from xschem with estimated wire loads, and
the decoder is the kit's transistor-level cells. The corners are tt (tt,
1.8 V, 27 °C), slow (ss, 1.62 V, -40 °C, resistors and capacitors high) and
fast (ff, 1.98 V, 125 °C, resistors and capacitors low).

| Row | Limit | Worst over the three corners | Where | Status |
|---|---|---|---|---|
| Bandpass f0 at typical | 1.9 to 2.1 MHz | 1.962 MHz | tt | met |
| Highest f0, corners and -40/27/125 °C | at most 2.52 MHz | 2.652 MHz | fast, -40 °C | open, out of reach untrimmed |
| Lowest f0, corners and -40/27/125 °C | at least 1.52 MHz | 1.454 MHz | slow, 125 °C | open, out of reach untrimmed |
| Bandpass Q | 0.8 to 1.25 | 1.022 to 1.040 | tt | met |
| Lowpass gain at 10 kHz | ±1 dB | +0.09 dB | fast | met |
| Bandstop notch depth at f0 | at least 25 dB | 33.7 dB | slow | met |
| Notch depth, 30 mismatch samples | at least 20 dB | 24.0 dB | tt | met |
| Notch depth at typical (stretch) | at least 35 dB | 38.8 dB | tt | met |
| Bandpass THD, 10 µA peak at f0 | at most 1% | 0.70% | fast | met |
| Supply current at typical | at most 1.1 mA | 0.82 mA | tt | met |
| p terminal impedance to 10 MHz (stretch) | at most 200 Ω | 333 Ω | slow | missed |
| n terminal impedance to 10 MHz (stretch) | at most 200 Ω | 236 Ω | slow | missed |
| Function of every code and EN low, typical | 9 cases | 9 | tt | met |
| Function of every code and EN low, every corner | 9 cases | 9 | every corner | met |
| Function at 1.62 V (own row) | 9 cases | 9 | every corner at 1.62 V | met |
| Phase margin, p / n / iin loops | at least 45° | 80.8° / 84.4° / 63.5° | fast | met |
| Phase margin, every diode loop (own rows) | at least 45° | 57.7° (dp) | tt | met |
| Bias start-up ratio | 0.98 to 1.02 | 1.000 | every corner | met |
| Supply current after start-up (own row) | 0.98 to 1.02 | 0.9987 | slow | met |
| IREF to OUTP, 10 kHz to 20 MHz (own row) | at most 0.5 A/A | 0.18 A/A | fast | met |
| Supply to OUTP, 10 kHz to 20 MHz (own row) | at most 5 µA/V | 23.9 µA/V | slow | open |
| OUTP / OUTN DC offset, 30 samples (own rows) | ±3 µA | -4.97 to +4.93 / -3.53 to +3.54 µA | tt | open |
| All-pass THD, 15 µA peak at f0 (own row) | at most 1% | 2.15% | slow | open |
| Output noise density at f0 | none | 34.5 to 50.4 pA/√Hz | tt 41.1 | printed |
| Output noise, 10 kHz to 20 MHz | none | 109 to 162 nA | tt 132 (38.1 dB under a 15 µA peak sine) | printed |
| Model f0, decoder bench, reset test, flow | | not built yet | | open |

`signoff run signoff/cdta.toml` on the same tree signs off the drawn core
(SIGNOFF PASS): DRC clean in KLayout and Magic, LVS matched, and the least
phase margin of the CDTA's p and n loops alone, extracted and loaded by R,
C1 and C2, at least 45° at every corner. The core takes 15,118 µm²
(cdta_diff 10,982 µm², cdta_gm 4,136 µm²).

![cdta_diff layout](doc/plots/cdta_diff_layout.png)
![cdta_gm layout](doc/plots/cdta_gm_layout.png)

![Responses at typical](doc/plots/responses_tt.png)

The plot is OUTP/Iin of every function from `make sim` at commit 8e08578, at
typical, with the extracted CDTA core and the other blocks schematic.

Rows that are not met stand in `signoff/pending` with their reasons. The f0
spread rows are out of reach without a trim, because an untrimmed f0 follows
the kit's R·C.

## Use

```
make sim            # build, then run the whole filter at typical in all select codes
make test           # build and run the measurement tests
make allpass-peak   # record all-pass at 0.71 f0 and 15 uA peak at slow
make layout-plots   # extract the drawn cells and picture them in doc/plots
```

`make` alone builds everything from source: xschem netlists of the leaf cells
in `build/xschem/`, the Magic layouts of the CDTA core in `build/mag/` with
their schematics netlisted for LVS in `build/lvs/`, and the synthesised
decoder in `build/risquad_ctrl.spice`.
`make sim` prints a table of OUTP/Iin at 10 kHz, f0/10, f0 and 10·f0 for each
function and writes `build/responses.png`.

The sign-off is the installed `signoff` command:

```
signoff run signoff/risquad.toml   # every row of the filter, CDTA core extracted
signoff run signoff/cdta.toml      # DRC, LVS and loop margin of the drawn core
```

Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`.
`bash .ci/run` runs what CI runs: `make test`, then `signoff run` on every
configuration in `signoff/`, then prints the open items.

## Tools

You need these on the PATH, with the sky130A PDK at `$PDK_ROOT/sky130A`:

| Tool | Used for |
|---|---|
| signoff | sign-off of every row of the specification |
| xschem | netlisting the leaf schematics |
| magic, netgen, klayout | drawing, checking and extracting the CDTA core (klayout also pictures it) |
| ngspice | every simulation |
| yosys (with read_slang) | synthesising the decoder |
| tclsh with tcllib | the decoder netlist writer, bench figures and tests |
| gnuplot | the response plot of `make sim` |

`.ci/run` installs gnuplot and tcllib from Debian's packages where they are
missing.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | drawn leaf schematics, one block a file, with the reason for each size beside its device; the only source of each block |
| `spice/` | hand-written upper levels: `cdta.spice` and `risquad.spice` |
| `layout/` | one Magic Tcl script a drawn cell (`cdta_diff.tcl`, `cdta_gm.tcl`), placing the kit's devices; `make layout` builds them |
| `rtl/`, `synth/` | the select decoder and its Yosys script |
| `benches/` | ngspice testbenches and the loop-gain command bench |
| `tools/` | the decoder netlist writer (`json2spice.tcl`), bench helpers and figures (`bench.tcl`, `measure.tcl`, `figures.tcl`), the response plot |
| `tests/` | measurement tests; `tests/cases/` holds ideal responses written by `make_ideal.tcl` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design notes and plots |
