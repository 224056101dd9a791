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
   * - TT 1.8 V 25 C, run ``TT_1p8V_25C-session3``, 36 reads of both ports
     - after the falling edge, in every read
     - after the rising edge (reset), in every read, 1.97 to 2.51 ns after it
   * - TT 1.8 V 100 C, run ``TT_1p8V_100C-session3``, 36 reads of both ports
     - after the falling edge, in every read
     - after the rising edge (reset), in every read, 1.58 to 2.06 ns after it
   * - TT 1.2 V -40 C, run ``TT_1p2V_n40C-session3``, 36 reads of both ports
     - none: dout stays at 0 V through the read of 1
     - none

The Liberty therefore carries ``cell_rise`` and ``rise_transition`` of
``dout0`` and ``dout1`` in a ``falling_edge`` group and ``cell_fall`` and
``fall_transition`` in a ``rising_edge`` group; at TT 1.8 V 100 C the reset
group is left out while it misses the read bench of the macro model. The
shipped file puts both on the falling edge, so the kit median reports its
``cell_fall`` and ``fall_transition`` apart.

The access depends on the precharge before it. The decks give each high phase
3 ns at 1.8 V (scaled as the supply drops and with cold); at 25 C the reset
before the read of 1 is not complete by then, and the access reaches 2.90 ns
where it is 2.56 ns after a full precharge. The tables hold for a clock high
phase of at least that length, which the minimum pulse width, not built yet,
will state.

The rise starts before the sense enable. While the enable is low the
isolation devices pass the falling bit line to ``dint_bar``, and the output
inverter follows it, so ``dout`` drifts up and crosses 50 percent before the
latch fires. The latch then completes the edge, which makes the 10 to 90
percent rise transition long (0.58 to 1.39 ns at TT 1.8 V 25 C). At small loads
``dout`` dips to about 90 percent of the supply when the latch fires.

The reset is slow because ``dint_bar`` is charged through the NMOS column mux,
which passes at most the supply less a threshold, and through the PMOS
isolation device with its gate at 0 V. Below 1.8 V at -40 C this path no
longer lifts the latch out of its state, which is why the read of 1 fails at
TT 1.2 V -40 C (see the corner table in the README).
