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

The figures below come from `signoff run signoff/risquad.toml` on the
schematic transistors (every block netlisted from its xschem schematic, with
estimated wire loads, and the decoder as the kit's transistor-level cells).
No block is drawn yet, so nothing here comes from an extracted layout.

RESULTS_TABLE

Rows that are not met stand in `signoff/pending` with their reasons. The f0
spread rows are out of reach without a trim, because an untrimmed f0 follows
the kit's R·C.

## Use

```
make sim     # build, then run the whole filter at typical in all select codes
make test    # build, check the schematics and run the measurement tests
```

`make` alone builds everything from source: xschem netlists of the leaf cells
in `build/xschem/` and the synthesised decoder in `build/risquad_ctrl.spice`.
`make sim` prints a table of OUTP/Iin at 10 kHz, f0/10, f0 and 10·f0 for each
function and writes `build/responses.png`.

The sign-off is the installed `signoff` command:

```
signoff run signoff/risquad.toml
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
| ngspice | every simulation |
| yosys (with read_slang) | synthesising the decoder |
| tclsh with tcllib | generators, bench figures and tests |
| gnuplot | the response plot of `make sim` |

`.ci/run` installs gnuplot and tcllib from Debian's packages where they are
missing.

## Layout of the sources

| Folder | Contents |
|---|---|
| `blocks/` | hand-written netlists of the leaf cells, one block a file, with the reason for each size |
| `xschem/` | leaf schematics, written from `blocks/` by `tools/cir2sch.tcl` (`make schematics`) |
| `spice/` | hand-written upper levels: `cdta.spice` and `risquad.spice` |
| `rtl/`, `synth/` | the select decoder and its Yosys script |
| `benches/` | ngspice testbenches and the loop-gain command bench |
| `tools/` | schematic and netlist generators, bench figures (`measure.tcl`, `figures.tcl`) |
| `tests/` | measurement tests; `tests/cases/` holds ideal responses written by `make_ideal.tcl` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design notes and plots |
