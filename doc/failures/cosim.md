# Start-up trim in d_cosim: failures

## Output vector wider than 32 bits hung ngspice

The first wrapper packed all 36 output bits of elmtx_ctl into one vector. ngspice then hung at
the first time point with no message, spinning inside the Icarus shim. The shim passes each port
through one 32-bit VPI word and shifts a mask from the port's top bit, so a wider port never
clears its change bits. The wrapper now has one 17-bit input and two outputs (24 bits of control
pins and 12 bits of trim codes). The rule for Verilator (one input and one output vector) does not
apply to Icarus, which keeps the declared port order.

## Instance name taken by the load

The LOAD strobe's source resistor was first named RLOAD, the name of the 100 ohm load after the
balun, and ngspice stopped with "device already exists". The strobe's source is now VSTROBE and
RSTROBE.

## Comparison read as an output redirect

`let magnitude_i = 16 * (level_ti4 > 0.6) + ...` failed with "ambiguous output redirect",
because the control language takes a second `>` on a line as a redirect. The code bits are
compared with `gt`.

## One maximum step for the whole transient

The chain converged with trap and a 10 ps maximum step, but ngspice holds one maximum step for a
whole transient and has no option that changes it at a stop. A 10 ps step over the 7.6 us of trim
would take some 750,000 points, hours of CPU. Nor does the truncation error alone hold the RF
part: a 4.8 GHz sine into a small capacitor ran at 1.4 ns steps, because the circuit's charges are
below chgtol. The deck therefore limits the step to trim_step during the trim and paces the RF
part with a sine at four times the LO frequency on a 1 uF capacitor, which starts with the LO. Its
truncation error keeps every step under 9 ps (mean 7 ps) on a test circuit.

## XSPICE lowered trtol

With a code model loaded, ngspice reduces trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
devices"), which would have run the analog part tighter than the chain it is compared with and
cost more points in the trim. The deck sets xtrtol=7.

## Run ended at DONE

The first full runs stopped 500 ns after LOEN rose, which is the very edge that raises DONE (16
CK cycles), so the measure of DONE found nothing and the codes were not printed. The wake figures
of those runs are complete. The run now ends 600 ns after LOEN rises.

## Parameters set from the command line

`signoff sim --at lo_lead=...` was refused with "the deck of bench cosim never uses {lo_lead}"
while lo_lead appeared only inside the .param expression for the LO's start. The LO sources and the
pacer now take `{release - lo_lead}` directly. after_release still appears only in a .csparam
expression and cannot be set with --at.
