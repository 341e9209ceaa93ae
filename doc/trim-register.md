# Trim register

Each channel holds its 3-bit shaper trim code in rtl/trim_reg.sv. The code is loaded once per
chip through a serial chain that runs through all channels, and then stays static. We keep the
shift register apart from the code register, so that shifting a new code through the chain never
moves the shaper's t0..t2. A strobe copies every channel's shift register into its code register
on the same sck edge.

## Ports

| port | direction | function |
|---|---|---|
| rst_n | in | asynchronous reset, active low: code 4 in the shift register and the code register, sdo high |
| sck | in | serial clock: sdi and strobe are sampled on its rising edge |
| sdi | in | serial data, most significant bit first, from the controller or the previous channel's sdo |
| strobe | in | high for one sck cycle: the code register takes the shift register, and shifting pauses |
| sdo | out | the shift register's last bit, retimed on the falling edge of sck, to the next channel's sdi |
| t0, t1, t2 | out | trim code to the shaper's rtrim units, code = 4 t2 + 2 t1 + t0 |

## Registers

| register | bits | clock | reset value | function |
|---|---|---|---|---|
| shift_q | 3 | sck, rising | 100 | shifts sdi in at bit 0 while strobe is low, holds while it is high |
| code_q | 3 | sck, rising | 100 | takes shift_q while strobe is high; drives t2, t1, t0 |
| sdo_q | 1 | sck, falling | 1 | shift_q[2] half a period later |

The code register is a flip-flop stage on sck with strobe as its enable, not a level latch. The
register then has one clock, which the flow times whole, and its netlist holds no latch.

The falling-edge stage on sdo gives the next channel half a period of hold margin, so the chain
tolerates a skew of sck between channels of nearly half a period. It does not change the
function: the next channel still takes, on each rising edge, the bit that left shift_q[2] on the
rising edge before.

## Loading a code

The controller changes sdi, strobe and rst_n after a falling edge of sck, and each register samples
them on the next rising edge. For a chain of N channels it sends 3N bits, most significant bit
first, starting with the code of the channel furthest from it (the last in the chain). One cycle
with strobe high then loads all N codes at once. During that cycle sdi is ignored. sdo moves on
each falling edge.

```
               shift b2       shift b1       shift b0       load
sck      ________/^^^^^^\_______/^^^^^^\_______/^^^^^^\_______/^^^^^^\_________
sdi      ==X= b2 =========X= b1 =========X= b0 =========X==============X=======
strobe   _______________________________________________/^^^^^^^^^^^^^^\_______
shift_q  =========X .. .. b2 ====X .. b2 b1 ====X b2 b1 b0 ====================
t2 t1 t0 = old code ===========================================X b2 b1 b0 =====
sdo      ================X==============X==============X==============X========
```

A code sent as 1, 0, 1 thus sets t2 = 1, t1 = 0, t0 = 1, code 5. With sck stopped after the load,
nothing in the register switches.

## Reset

rst_n low sets shift_q and code_q to 4 and sdo to 1 at once, with sck running, stopped or unknown.
The shaper then sits at its middle code, the untrimmed point of the trim bench. The controller
releases rst_n while sck is low; the flow times that release against both clock edges (recovery
and removal).

## Driving t0..t2

Each t bit reaches the 19 rtrim units of the shaper, where it drives a 6/0.13 um switch gate and a
small inverter. The trim_load bench (benches/trim_load.sp, one schematic rtrim unit with a and b at
0.64 V, t2 swung through 1 kohm) measures the charge of a full swing:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| t2 input, rising (fF) | 9.69 | 9.32 | 9.37 | 10.03 | 10.06 |

Run: `signoff sim signoff/channel.toml trim_load --corner CORNER`. t0 and t1 drive the same
devices in their own segments. Nineteen units make 0.19 pF, and with about 60 fF of wire across
the shaper the SDC loads t0..t2 with 0.25 pF. The flow buffers each output port, and on the routed
layout t0..t2 are each driven by an sg13g2_buf_1 (its limit is 0.3 pF), with a 1.59 ns edge at the
slow corner. That is an output resistance of about 3 kohm. The transistor benches drive t0..t2
through 1 kohm, which makes no difference to a static code. A longer wire in the chip's layout
moves the flow to sg13g2_buf_2 once the SDC's load says so. sdo is driven by an sg13g2_buf_1.

## Verification

benches/logic.py runs two Icarus benches, on the RTL and on a gate-level copy that Yosys maps onto
the kit's typical cells (the set flip-flops of the reset code then become reset flip-flops with
inverted data, where an unknown after reset would show).

- tb/trim_reg_tb.sv drives chains of one, two and four registers under one sck, strobe and rst_n,
  from a fixed seed: shifts of 1 to 16 bits, strobes of one or two cycles, resets held over
  running clocks, resets in the high phase of sck, and cycles with strobe and data at random. Its
  reference model treats a chain of n registers as one 3n-bit shift word and a copy of it taken on
  strobe. Every output of every channel is compared after each falling edge and at each reset.
- tb/trim_reg_reset_tb.sv powers up a chain of two with every input unknown, resets it with sck,
  sdi and strobe still unknown, clocks it under reset, releases it, and loads codes 3 and 2. It
  counts every unknown output bit after the reset and checks the reset code and the loaded codes.

| figure | RTL | gate level | limit |
|---|---|---|---|
| comparisons | 68892 | 68892 | |
| codes held by every channel of every chain | 8 of 8 | 8 of 8 | |
| failures (random bench and reset codes) | 0 | 0 | 0 |
| unknown output bits after reset | 0 | 0 | 0 |

Run: `signoff sim signoff/channel.toml logic` (Icarus). With the planted fault
tests/faults/logic_shift_order.patch (shift order reversed), the same run gives 75902 failures.

## Layout

flow/run.sh runs the kit's stock OpenROAD flow on two threads with flow/config.mk and
flow/trim_reg.sdc. sck is timed at 20 ns with 0.2 ns setup and 0.05 ns hold uncertainty, 5 %
early and late derates on cells and nets, ports at 20 % of the period, and the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners in one session. The flow repairs timing after the clock tree
with the SDC read again and the clock propagated (flow/post_cts.tcl), with 0.1 ns of hold margin.
Tracks sit on the cells' grid (flow/tracks.tcl), and fill without decaps goes in before detailed
routing (flow/fill.tcl). benches/flow.py runs it and reads the flow's final report.

| figure | value |
|---|---|
| die | 96 x 94.5 um (the power rings and TopMetal straps set it) |
| cells | 29, 557 um2: 7 flip-flops, 9 gates, 7 port buffers, 3 clock buffers, 2 clock inverters, 1 hold delay |
| worst setup slack, slow corner | 4.89 ns (rst_n recovery) |
| worst setup slack, fast corner | 5.43 ns |
| worst hold slack, slow corner | 0.40 ns |
| worst hold slack, fast corner | 0.13 ns (at shift_q[2]) |
| violations after detailed routing | 0 |
| KLayout minimal deck, local rules | 0 |
| KLayout minimal deck, global density rules | 15 |
| run time | about 1 min |

Run: `signoff sim signoff/channel.toml flow` on the routed layout; the slack per corner is from
OpenSTA on that run's final database, SDC and SPEF. The global density rules (Activ, GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2) hold for the chip with its fill, not for a block of
this size, so the bench prints them as a figure of their own. The flow's density fill (USE_FILL)
cleared only the two TopMetal rules on this die, and we leave it off. No LVS is run on this block.

![Routed trim register](trim-register-layout.png)
