Active current of the logic top
===============================

The specification binds the active supply current, 90 uA or less at typical
on transistors, with no pin named, and the logic top inside the macro draws
from vccd, which the datasheet ties to the same core rail as vdd. Row
macro_active_ua holds the whole macro's vdd and vccd pins together to it on
the whole extraction, averaged over whole clock periods from the first
half-symbol that ready vouches for to the end of the wake bench.

Before the repair, ``signoff sim signoff/macro.toml macro_wake --corner tt``
at commit 04cb6aa gave 129.1 uA over 71 periods: 47.5 uA on vdd and 81.6 uA
on vccd, of which the receiver's own kit cells draw about 2 uA (the link
bench's vccd figure, 1.60 uA at tt). The link bench had shown only the vdd
pin, and its logic top runs in d_cosim, which draws nothing, so no earlier
run had counted the logic top's switching.

Cause
-----

While enable is high, the gated 20 MHz clock ran the routed logic top's whole
clock tree (nine clkbuf_8) and all 79 of its flip-flops on every cycle. The
registers held their values by recirculating through 54 mux2_2, so a
register that did not change still took every clock edge, and the
sequencer's counters, done 0.75 us after enable, went on being clocked for
the rest of the wake-up.

Fix
---

Each register group takes its clock through a clock gate (rtl/clock_gate.sv,
the kit's dlclkp in synthesis) whose enable is the condition under which the
group can change:

- the enable synchroniser, the wake-up count, the phases, heard and idle
  until the count is done, and again at the first sync word with ready high
  and when the listen window idles the chain;
- the listen window and the listen synchroniser while the window is open;
- the correlator's 16 half-symbol search register from the first sample on;
- the symbol decoder from a sync word to the frame's end, the frame register
  at each symbol's second half, and the command and wake_cpu at an accepted
  frame.

Only ready (on the falling edge), the correlator's sample and cmd_valid stay
on the ungated clock. The outputs are those of the RTL before the clock gates:
an Icarus comparison of the two with random enable, listen, wake_ack and data
and injected frames (3000 wake-ups, 7394 accepted frames, 82 idle closes)
found no difference, and the sequencer, reset and correlator benches pass
with their planted faults still caught.

The stock flow then built a tree of 28 clkbuf_8 over the gated clocks, with a
bufinv_16 as a dummy load. Its clock tree is now built on clk alone from
clkbuf_2, in one cluster, with no dummy load and no insertion delay, so no
chain of buffers balances the three flip-flops on clk against the gates: 3
clkbuf_2 in all. Hold repair had also put delay gates (dlygate4sd3_1) on
rx_data, and each leaks about 47 nA in the kit's ss model at -40 C whatever
its input; the flow does not use them, and hold repair takes clkdlybuf4s50_1.

Runs, each ``signoff sim signoff/macro.toml macro_wake --corner tt`` on the
whole extraction:

.. list-table::
   :header-rows: 1

   * - Commit
     - Logic top
     - vdd
     - vccd
     - idd_ua
   * - 04cb6aa
     - every register clocked on every cycle
     - 47.54
     - 81.56
     - 129.1
   * - 7f3abe5
     - clock gates; tree of 12 clkbuf_2 with a delay chain; heard and idle
       on the window's clock
     - 47.54
     - 41.43
     - 88.98
   * - 389758f
     - heard and idle on the phases' clock; 3 clkbuf_2
     - 47.54
     - 35.68
     - 83.22

The CI run at commit f8fbbab gave the same 83.22 uA at tt, and 75.81 uA at
ss_cold and 92.98 uA at ff_hot, where the row does not bind, with no
half-symbol error after ready and the first valid bit at 0.922 us at each
corner.

A bench of the routed logic top alone on transistors was tried as a quicker
guide and dropped: ngspice spent about 400 s expanding the kit cells'
subcircuits and then stopped with a time step too small at 3 ns, on the
sequencer's count.
