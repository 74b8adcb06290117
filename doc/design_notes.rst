Design notes
============

Each entry records a failure met during design, its cause and the fix.

d_cosim holds its outputs at zero in DC, AC and noise analyses
--------------------------------------------------------------

With ``man`` high and ``man_code`` set to 10110, an operating point of
``sar_cal`` in ``d_cosim`` gave zero on every output, including ``zero`` and
``half``, which are high in manual mode. The AC and noise analyses that follow
start from that operating point, so they saw code 0 instead of the manual code.

Cause: ``d_cosim`` only passes the inputs to the Verilated model at time zero.
It calls the model's evaluation only in transient steps after time zero, and
its outputs keep their initial ZERO state until then.

Fix: the frozen-code runs replace the model card ``sar_cal_logic`` with an
XSPICE ``d_genlut`` whose table is the sequencer's output for every input
vector with the sequencer in its reset state. The table is printed by
``rtl/sar_cal_table.sv`` from ``rtl/sar_cal.sv`` itself, so manual mode is the
RTL's own. ``d_genlut`` evaluates at DC. The instance line and every
subcircuit stay in the same order, and XSPICE instances draw no mismatch, so
both runs see the same mismatch sample. The trimmed testbench prints the bias
voltages of both runs and fails when they differ by more than 0.3 mV.
