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

The first ngspice deck of the synthesised netlist (scratch bench, typical) took
4 min 21 s for 300 ns, because ``tran 20p`` also limits ngspice's internal step
to 20 ps and forced 15,332 time points. With ``tran 1n`` the breakpoints of the
100 ps input edges still place the steps, the same levels are read and the run
takes 70 s of CPU (gear, reltol 1e-4). Each Newton iteration of the 26 cells
costs about 7 ms, which the transient benches that carry this netlist will pay
at every RF time step.
