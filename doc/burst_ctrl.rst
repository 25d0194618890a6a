burst_ctrl burst controller
===========================

burst_ctrl strobes the comparator once in every ten clocks of the 10 MHz
clock, passes bursts of that clock to the pump while VBB is above the set
point, and raises vbb_ok once VBB has been in band for eight consecutive
decisions. The pump clock is gated by the kit's clock-gating cell
(sky130_fd_sc_hd__dlclkp_1), so it never glitches and always stops low. The
RTL is synthesisable SystemVerilog on sky130_fd_sc_hd, in rtl/burst_ctrl.sv.

1. Ports
--------

The ports of burst_ctrl are listed below. Every input and output belongs to
the clock domain of clk, except rst_n and ref_good, which may change at any
time.

========  =========  ==========================================================
Port      Direction  Description
========  =========  ==========================================================
clk       input      10 MHz clock
rst_n     input      Reset, active low. Asserted asynchronously, released on
                     the second rising edge of clk after it rises
ref_good  input      1 once VREF has settled within its tolerance. Taken
                     through two flops. It must stay 0 while VREF is still
                     rising, and may rise before or after rst_n
below     input      Comparator decision, 1 when VBB is below the threshold.
                     Sampled on the rising edge that ends the strobe clock
pump_clk  output     Gated clk to the clock driver, low between bursts
strobe    output     Comparator clock, high for one clock in ten
coarse    output     Raises the comparator threshold to about -1.38 V at VBB
                     for the decisions of PUMPDOWN
vbb_ok    output     1 once VBB regulates in band
========  =========  ==========================================================

2. Reset and reference
----------------------

rst_n clears every register at once. strobe, coarse and vbb_ok fall with it,
and a pump_clk pulse in progress ends with the high phase of clk. The release
passes a synchroniser of two flops, so the controller leaves reset on a clock
edge. ref_good passes two flops of its own, which rst_n clears as well.

While ref_good reads 0 the controller is held in its reset state: no strobe
and no pump clock, coarse and vbb_ok at 0, the phase at PUMPDOWN, and the
burst length, the arming and the in-band count cleared. Its rise therefore
starts the same sequence as a reset release. Decisions against a reference
that is still rising would regulate VBB to -2 VREF, and a loop left running
would arm vbb_ok at that level (VREF at 0.40 V gives -0.80 V) or follow a
reference above 0.75 V past the -1.65 V edge of the band. A restart from
PUMPDOWN keeps the coarse threshold's bound on the pump-down overshoot
wherever VBB has drifted while the pump rested. VBB is not pumped while
ref_good is 0, so the pump-down starts only once both inputs are 1. A fall of
ref_good in operation clears vbb_ok on the third rising edge after it, and no
pump_clk pulse follows that edge.

The sequence after the release is given below. Edges are the rising edges of
clk, counted from the first one that finds both rst_n and ref_good at 1.

====  ==========================================================================
Edge  Event
====  ==========================================================================
1, 2  The synchronisers take rst_n and ref_good
3     The strobe count leaves reset, and coarse rises
4     strobe rises, and the comparator decides against the coarse threshold
5     First decision sampled, strobe and coarse fall
6     First pump_clk pulse, when that decision was 0
====  ==========================================================================

3. Phases
---------

The controller runs in three phases, which are listed below. Bursts are
counted in pump_clk pulses after a decision.

========  ==========  =======================================================  ====================
Phase     Threshold   Pump clocks                                              Ends at
========  ==========  =======================================================  ====================
PUMPDOWN  coarse      Eight in every ten, none over the strobe clock and the   First below = 1
                      sampling clock
APPROACH  set point   Two after each 0 for the first eight decisions, then     First below = 1
                      4, 6, 8 and 10, none after a 1
REGULATE  set point   None after a 1, then 2, 2, 3, 4, 6, 8 and 10 as the 0s
                      go on, and 10 after that
========  ==========  =======================================================  ====================

In REGULATE the burst length after a 1 holds at two clocks for the second 0,
then grows by one clock up to four and by two clocks after that. Under a
heavy load the loop alternates 1 and 0, and the decision after each
two-clock burst falls within the comparator's noise of the set point. When
noise reads that decision as 0, the burst that follows starts at the set
point, and two clocks step VBB through it half as far as four would. The
slow growth keeps the bursts of a loop that needs about two clocks in each
strobe period at three or four clocks, and a heavier load still reaches ten
clocks after seven decisions of 0.

4. Decision timing
------------------

The comparator decides while strobe is high, and below is sampled on the
rising edge of clk that ends the strobe clock, 100 ns after strobe rises.
below must be settled before that edge and is held by the comparator until
the next strobe. An undecided comparator reads 0. In PUMPDOWN coarse is high
from the clock before the strobe until the sampling edge, so that its step on
the comparator has settled when strobe rises.

The enable that is set on one rising edge passes the pump_clk pulse of the
next, so a burst of N clocks after a decision sampled on edge S has its
pulses on edges S + 1 to S + N. A burst of ten runs up to the next sampling
edge. In PUMPDOWN the pulses fall on edges S + 1 to S + 8, so no pulse lands
between a decision and its effect.

5. vbb_ok
---------

Only decisions at the set point count for vbb_ok. A decision is in band when
below was 1 in it or in one of the seven decisions before it, and decisions
stay out of band until below has read 1 and then 0 in REGULATE, so that a
pump-down overshoot that reads 1 many times cannot raise vbb_ok. vbb_ok rises
on the eighth consecutive decision in band and falls on the first one out of
band. It changes only on sampling edges.

6. Verification
---------------

Two testbenches in Icarus Verilog run burst_ctrl with the kit's cell models
around the real-number model of the analog top, analog_top_model, with its
default parameters. tools/logic.py compiles and runs both and prints their
figures, which the rows logic_failures and logic_reset_unknowns judge
(``make logic_benches``, or bench logic of the sign-off configuration). Their
checks are listed below.

=====================  ====================================================================
Testbench              Checks
=====================  ====================================================================
burst_ctrl_tb          strobe, coarse and vbb_ok on every clock against the rules above;
                       the pump_clk pulses after each decision against the burst length of
                       the table, with at least one second two-clock burst after a 1
                       checked; pump_clk rising and falling only with clk; vbb_ok never
                       high with VBB outside -1.65 to -1.35 V; no fall of vbb_ok through
                       load steps between 0 and 300 nA and in steady regulation at 300 nA.
                       VREF rises from 0 V to 0.75 V over 198 us after the reset release,
                       with ref_good rising 5 us after it has settled. The reference is
                       then lost and restored 25 times, and a load of 2 uA, beyond the
                       specified range, grows the bursts to ten clocks.
                       Prints failures
burst_ctrl_reset_tb    rst_n asserted at power-up, in PUMPDOWN, in APPROACH, in REGULATE,
                       inside a pump_clk pulse, on the edge that raises strobe, inside the
                       strobe, on the sampling edge, as a 3 ns glitch, released on a rising
                       edge, and held for 30 us with ref_good 0 across the release.
                       Counts every unknown value of pump_clk, strobe, coarse or vbb_ok
                       from the first falling edge of clk under reset. Prints
                       reset_unknowns and failures (outputs not cleared, pump_clk cut
                       short, no restart)
=====================  ====================================================================

The clock gate's latch has no reset and takes the cleared enable in the first
low phase of clk, which is why the count of unknowns starts at that edge.
