Clock edges of the dout transitions
===================================

The read data paths have no output latch. Each bit of ``dout0`` and ``dout1`` is driven by the
inverter of the sense amplifier (``X1007``, ``X1008`` in
``sky130_fd_bd_sram__openram_sense_amp``), whose input ``dint_bar`` is joined to
the right bit line through the column mux and the PMOS isolation device
``X1006`` while the sense enable is low.

Each read deck reads a 0 from the partner of the bit cell under test (the cell
on the other input of the column mux, on the same data bit and port), then a 1
from the cell under test, then the 0 again.
The deck saves the port's ``dout`` bit, clock and sense enable and both storage
nodes, and ``ixcor.characterise.measure_read`` classes the fall of ``dout`` by what
launches it: a fall that crosses 50 percent before the sense enable of the
last read rises is the reset by the precharge and belongs to the rising edge
of ``clk0``; a later fall is the sensed 0 and belongs to the falling edge.

What the runs showed
--------------------

.. list-table::
   :header-rows: 1

   * - corner and run
     - rise of dout
     - fall of dout
   * - TT 1.8 V 25 C, run ``TT_1p8V_25C-20261221``, 36 reads of both ports
     - after the falling edge, in every read
     - after the rising edge (reset), in every read; the bus tables run from
       2.027 to 2.546 ns after it (``reports/kit_median_TT_1p8V_25C.txt``)
   * - TT 1.2 V -40 C, run ``TT_1p2V_n40C-session5``, the far cell of each
       port at high phases of 1 to 256 ns
     - none: the read of the opposite level fails at every high phase
       (``reports/clock_TT_1p2V_n40C.txt``)
     - none

A written corner therefore carries ``cell_rise`` and ``rise_transition`` of
``dout0`` and ``dout1`` in a ``falling_edge`` group and ``cell_fall`` and
``fall_transition`` in a ``rising_edge`` group. At TT 1.8 V 100 C, the only
corner written, both groups of both ports are left out and listed
(``arc:TT_1p8V_100C/dout0/reset``, ``arc:TT_1p8V_100C/dout1/reset``,
``arc:TT_1p8V_100C/dout0/rise``, ``arc:TT_1p8V_100C/dout1/rise``). The shipped
file puts both on the falling edge, so the kit median reports its
``cell_fall`` and ``fall_transition`` apart.

The access depends on the precharge before it. The tables are taken on the
corner's committed clock after the hardest legal start (README, Cycle timing),
and the Liberty states that clock as ``min_pulse_width`` and
``minimum_period``. Even the committed high phase does not restore the bit
lines, which stand at 1.647 to 1.687 V at the end of the 5 ns high phase at
TT 1.8 V 100 C (``reports/precharge.txt``, run ``precharge-session6``).

The rise starts before the sense enable. While the enable is low the
isolation devices pass the falling bit line to ``dint_bar``, and the output
inverter follows it, so ``dout`` drifts up and crosses 50 percent before the
latch fires. The latch then completes the edge, which makes the 10 to 90
percent rise transition long at the larger loads (up to 0.850 ns in the bus
tables at TT 1.8 V 25 C, ``reports/kit_median_TT_1p8V_25C.txt``). At small
loads ``dout`` can top the 90 percent level in the drift and dip below it when
the latch fires, so the access, the rise transition and Time3 are taken at the
last passage of each level before the next rising edge. At TT 1.8 V 25 C the
first passage would have shortened the rise transition from 1277.9 ps to
1048.3 ps on the decks without wire (run ``review-session4``, case 1 of the
second pass over the characterisation plan).

The reset is slow because ``dint_bar`` is charged through the NMOS column mux,
which passes at most the supply less a threshold, and through the PMOS
isolation device with its gate at 0 V. The mux's gate is the select line of
the partner column, which drives the column mux of every data bit, so the
other bits' data reach the reset. In a run of reads on port 1 of the macro
model at TT 1.8 V 100 C, at slew 0.005 ns and load 27.56 fF, with all the
other bits reading 1 again rather than switching to a partner holding 0, that
select line stands at 1.346 rather than 1.234 V 0.8 ns after the rising edge
and peaks at 1.873 rather than 1.880 V, the sense enable falls through 50
percent 1.0 ps later, and the far bit's ``dint_bar`` stands at 1.171 rather
than 1.210 V 2 ns after the edge, so the NMOS that it drives pulls ``dout``
down more slowly: the fall transition is 0.6306 against 0.5635 ns
(``reports/read_run_TT_1p8V_100C.txt``, run
``TT_1p8V_100C-readrun-20261222``). On the four-row netlist at the same point
the same nets move with the transition: with the other bits
switching from 0 to 1 the select line stands at 1.229 V 0.8 ns after the edge,
``dint_bar`` at 1.286 V 2 ns after it and the fall transition is 0.4973 ns;
with every bit switching 1.233 V, 1.210 V and 0.5631 ns; with the other bits
reading 0 again 1.294 V, 1.159 V and 0.6609 ns
(``reports/read_run_four_rows_TT_1p8V_100C.txt``, run
``TT_1p8V_100C-fourrows-20261222``). Which of these nets sets the transition
was not measured. The read decks keep the other bits reading 1 again, so a
written reset is taken on reset decks, whose other bits switch from 0 to 1;
neither meets that run at TT 1.8 V 100 C, where ``dout1``'s reset is left out
(README, Design). At TT 1.2 V -40 C this path does not
lift the latch out of its state within any high phase up to 256 ns, which is
why the read of the opposite level fails there (see the corner table in the
README).
