# Ruftune

Ruftune is a self-tuning fifth-order elliptic low-pass MOSFET-C filter for
SKY130 (sky130A), with a 3,400 Hz edge: the voice-band anti-alias channel
between a MEMS microphone preamplifier and the ADC of a sensor-hub chip. Its
resistors are nfet_01v8_lvt devices in triode, in the balanced MOSFET-C form,
whose common gate voltage vc is set once, at start-up, by a binary search of a
replica integrator (master-slave tuning): no clock reaches the signal path.

```
 inp/inn -> T1 (Tow-Thomas + notch) -> T2 (same form) -> T3 (pole) -> outp/outn
              2 OTAs, rcells, MIM        2 OTAs            1 OTA
                 ^ vc: the common gate of every rcell       ^ vcm (0.35 V): every CMFB's reference, an output
 vref -> dacstr (7-bit res_high_po string, mid-step) -> vcbuf (x2) -> vc
 vref -> refstr: vcm, the replica's input and precharge taps
         replica integrator (1 rcell, 1 C, 1 filter OTA) -> StrongARM -> cmp
 clk -> kit clock buffer -> kit ICG -> logic (SystemVerilog: sync, SAR, freeze, clock gate)
 bias: self-biased reference with start-up -> every OTA and vcbuf; bias_ok -> logic
```

Sources: `cells/` (one hand-written SPICE subcircuit a file; `dacstr.sp` is
typed out by `cells/gen_dacstr.py`), `rtl/ruftune_ctrl.sv` (the logic),
`benches/` (ngspice decks and the Tcl benches that calibrate first),
`scripts/` (measurements, the bench decks, the synthesis and rounding script),
`tests/`, `signoff/` (the sign-off configuration, the locked limits and the
list of open items, `signoff/pending`), `docs/` (datasheet, review table,
design failures).

## Results

RESULTS_TABLE

## Commands

The main bench, the whole circuit with its logic at the typical corner
(reset, calibration, a 1 kHz tone):

    make sim BENCH=function CORNER=tt

The tests (the project's own tests, then the whole sign-off run; CI runs this):

    make check

`make test` runs the project's own tests alone; `make sim BENCH=<name>
CORNER=<corner>` runs one bench at one corner.

## Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It judges the benches against the locked limits and prints a
verdict as its last line: only a last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that all that failed stands in `signoff/pending`, each
with its reason. Also needed: ngspice 45 with d_cosim and its Icarus shim
(ivlng), Icarus Verilog, the sky130A kit under `$PDK_ROOT`, tclsh with
tcllib, python3 with NumPy, and make. `.ci/run` installs what Debian packages
it can and checks the rest.
