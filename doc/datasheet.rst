risquad datasheet
=================

risquad is a current-mode universal biquad filter for a mixed-signal
microcontroller on SKY130. It filters a sensor current ahead of the ADC with
a natural frequency of 2.0 MHz and a Q of 1, and a 3-bit select makes it a
lowpass, bandpass, highpass, bandstop or all-pass filter. Both outputs are
high-impedance current pins, OUTP carrying the filtered current and OUTN its
complement, so you can feed a single-ended or a differential ADC input.

One current-differencing transconductance amplifier (CDTA), a 4 kΩ
res_high_po resistor and two 20 pF cap_mim_m3_1 capacitors set the response.
The transconductance comes from a constant-gm bias on the same res_high_po as
the resistor, so Q holds over process and temperature while f0 follows the
kit's R·C. f0 is not trimmed in this version (see `Limitations`_).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 24 50

   * - Pin
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - One analog supply. The decoder's cells run from the same vdd.
   * - iin
     - current in
     - about 0.5 V DC, ±15 µA peak
     - Sensor current. The input is a regulated low-impedance node.
   * - iref
     - current in
     - 10 µA
     - Reference for the quiescent currents of the input and output stages.
       It does not set f0 or Q.
   * - sel[2:0]
     - CMOS in
     - vdd domain
     - Function select, static. See `Functions`_.
   * - en
     - CMOS in
     - vdd domain
     - High enables the filter. Low turns the bias off and mutes both
       outputs.
   * - outp
     - current out
     - vdd/2 ± 0.3 V, at most vdd/2 when vdd is under 1.8 V
     - +H(s)·Iin into the ADC input.
   * - outn
     - current out
     - vdd/2 ± 0.3 V
     - -H(s)·Iin into the ADC input.

Functions
---------

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - sel[2:0]
     - Function
     - OUTP/Iin
   * - 000
     - lowpass
     - ω0² / D
   * - 001
     - bandpass
     - (ω0/Q)·s / D
   * - 010
     - highpass
     - s² / D
   * - 011
     - bandstop
     - (s² + ω0²) / D
   * - 100
     - all-pass
     - (s² - (ω0/Q)·s + ω0²) / D
   * - 101, 110, 111
     - mute
     - 0

D is s² + (ω0/Q)·s + ω0². Every function has 0 dB passband gain, and the
bandpass has 0 dB at f0. Changing sel steers copies of the input between
the filter's nodes and dump nodes held near the same DC level, so the
quiescent currents do not change with the code. sel and en are static pins:
change them while the signal does not matter, and allow for the filter to
settle (its envelope time constant is 2Q/ω0, 160 ns at 2 MHz).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 °C
   * - Input source
     - Norton source of at least 1 MΩ ∥ 2 pF to vss
   * - Reference
     - 10 µA from a source of at least 10 MΩ ∥ 1 pF
   * - Output load
     - a node held near vdd/2, such as 2 kΩ to a vdd/2 reference, with up to
       1 pF
   * - sel and en drive
     - standard cells on vdd (the benches use sky130_fd_sc_hd__buf_2)

Every figure below was simulated with these conditions at three corners:
tt (tt, 1.8 V, 27 °C), slow (ss, 1.62 V, -40 °C, resistors and capacitors at
their high corner) and fast (ff, 1.98 V, 125 °C, resistors and capacitors at
their low corner). The f0 rows also run each corner at -40, 27 and 125 °C,
and the notch and offset rows run 30 fixed-seed mismatch samples at tt.

Electrical characteristics
--------------------------

The View column says where each figure comes from. "Extracted core" means
the whole filter in ngspice with the CDTA core (cdta_diff and cdta_gm)
extracted from its Magic layout, the other blocks as schematic transistors
with estimated wire loads, and the decoder as the kit's transistor-level
cells. "Model" figures compare the real-number model with that circuit. The
decoder's figures come from its RTL, its synthesised netlist and its routed
layout. A dash marks a corner at which the row is not run: the rows at
typical only, the mismatch rows and the decoder's rows, whose flow times its
own slow and fast libraries. A status of open means the row is not met and
stands in signoff/pending with its reason.

.. include:: datasheet_tables.rst

The dynamic range is that of a 15 µA peak sine over the integrated output
noise. The noise comes from .noise in bandpass, where the output noise peaks.

Area
----

The area table above gives the drawn CDTA core from its extracted layout.
The bias, input mux and output mirrors are still schematic blocks, so their
area is the area of their devices only. Allow for the capacitors, which
dominate, and for the mux and mirror arrays when you plan the floorplan.

Plots
-----

tools/datasheet_plots.tcl draws the first three plots from the run named
above, and `make layout-plots` draws the layouts.

.. figure:: plots/responses_corners.png

   OUTP/Iin of the five functions at tt, slow and fast, from the func bench
   of the run named above (extracted core).

.. figure:: plots/noise.png

   OUTP noise current density in bandpass at each corner, from the noise
   bench of the same run (extracted core).

.. figure:: plots/startup.png

   Transconductor bias current while vdd ramps up in 1 µs, from the start-up
   bench of the same run (extracted core).

.. figure:: plots/cdta_diff_layout.png

   The drawn cdta_diff cell.

.. figure:: plots/cdta_gm_layout.png

   The drawn cdta_gm cell.

Real-number model
-----------------

model/risquad_model.sv is a real-number SystemVerilog model of the whole
filter for your chip-level simulations. It takes ``iin`` as a real current in
amperes, ``sel`` and ``en`` as logic, and gives ``outp`` and ``outn`` as real
currents. It instantiates the decoder's RTL, so the routing of every code is
the design's own, and it integrates the filter's two node equations with a
fixed 1 ns step, so it runs in Icarus Verilog and in any simulator that
takes real ports.

Its parameters are the blocks' own figures at a corner: gm, the tracking
factors of the CDTA from p and n to z and zc, the lags of gm and of the p and
n branches, the p and n input resistances,
the conductance and capacitance at nodes Z and X, R, C1 and C2, the mux copy
gains and the output mirror gains. The defaults are the design values. The
model bench takes them from block simulations at each corner and writes
them as an include, which `make model-records` keeps in
``build/model/CORNER``. The Model row of the table gives the model's f0
against the circuit's at each corner.

The model has no noise, no distortion and no supply or reference
dependence. It carries the phase of gm and of the CDTA's n branch at 2 MHz
as first-order lags and that of the p branch as a delay, so its Q follows the
circuit's, but its bandstop notch depth is only a rough guide. Use the tables for notch depth, noise and
distortion.

Decoder
-------

The select decoder (rtl/risquad_ctrl.sv) is combinational. With en low
every copy goes to its dump and bias_en is low, whatever sel is, including
an unknown sel at power-up. Its figures in the table come from a
self-checking testbench around the RTL and the model, an Icarus reset test
on the RTL and on the synthesised netlist, and the kit's stock OpenROAD flow
at its slow and fast corners with a 5% derate. The flow times the pins
against a 100 MHz virtual clock with 30% of the period on each side.

Limitations
-----------

Items that the table marks open stand in signoff/pending with what was
tried. The others are limits that no row of the table shows.

- f0 is untrimmed and follows the kit's R·C. In the run named above (extracted
  core) it spans 1.455 MHz (slow, 125 °C) to 2.656 MHz (fast, -40 °C), 0.74 to
  1.35 of its typical value. An on-chip trim is planned for a later version.
- The DC offset of OUTP exceeds ±3 µA in one of the 30 mismatch samples
  (+3.42 µA, σ 1.45 µA). OUTN stays within ±3 µA in those 30 samples
  (σ 1.03 µA), but other mismatch samples exceed ±3 µA on OUTN as well.
- Supply ripple reaches OUTP and OUTN at up to 17.3 µA/V (slow) and 10.1 µA/V
  (tt), peaking near 20 MHz. Keep the analog supply clean in that band.
- The pfet mirror tops of the CDTA input stage sit 9 to 20 mV past
  saturation at ff, 1.62 V, 125 °C, under the 50 mV of the design's
  headroom budget. Every function still holds at that crossing.
- With OUTP held at vdd/2 + 0.3 V at 1.62 V and 125 °C, bandpass THD at f0
  exceeds 1%, because the pfet cascode of the output mirror leaves
  saturation on the signal peaks.
- With a 15 µA peak input, all-pass THD exceeds 1% at the bandpass f0 at
  fast.
- The whole IP is not drawn yet. The area table gives the drawn core and an
  estimate for the rest.
