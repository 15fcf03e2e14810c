licwave_tar design failures
===========================

The notes below record what failed while the test-access register and its
benches were brought up. Figures come from the RTL testbench in Icarus and from
the synthesised sg13g2 netlist in ngspice.

1 Reset check counted every output as unknown
---------------------------------------------

The first ``logic_sim`` run (no corner) reported ``unknown_outputs = 4092``
with correct logic. Icarus 13 returns true for ``$isunknown`` of a
concatenation even when every bit is known. The check now reduces the outputs
with XOR and compares the result with ``1'bx``. An RTL copy whose shadow register
has no reset still counts 10 unknown outputs, so the check stays live.

2 Transistor-level deck ran for minutes
---------------------------------------

The first ngspice deck of the synthesised netlist asked for ``tran 20p`` over
a 300 ns register sequence. ngspice takes the print step as a cap on its
internal step as well, so the deck solved tens of thousands of time points of
idle logic and ran for minutes. That deck was a scratch deck and is not kept,
so its timings are not quoted here. The transient benches that carry the
register give the print step and the maximum step separately, and the edges
of the register's inputs still place their own breakpoints.
