* ============================================================================
* maid_tspc16.spice  gated TSPC divide-by-16
* ============================================================================

.subckt maid_tspc16 clk div_en div16 vdd vss

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
* Parking holds clock_gated high and pulls every stage's precharge node
* low, so each q sits high and each a low, and no gate is left on a
* floating node. Each pfet stack's middle node x is tied to vdd while
* parked, because charge pumped above vdd while running would otherwise
* stay there.
*
* Every nfet has the low threshold. Above the rail selector's threshold
* the inner rails leave the divider about 1.51 V with slow devices, and
* there standard nfets left stage 1 unable to discharge b1 and pull q1
* down within a phase at the band's top (2.60 GHz at -40 C, 2.72 GHz with
* low passives). The pfets keep the standard threshold, because the
* low-threshold pfet's minimum length is 0.35 um.
*
* In maid clk is the output stage's out itself, the sharpest edge in the
* IP, so the clock path holds one inverter less than a separate buffer
* would add. clk meets a NAND of clk and div_en whose clk nfet sits on top
* of a wide div_en nfet, so the pair switches as an inverter of 0.84 um n
* against 1.7 um p, near the middle of out's swing, and clock_gated's duty
* stays near 50 % from -40 to 125 C; two inverters then drive stage 1.
* Parked, XPg2 holds clock_nand high while clk keeps toggling, and no node
* downstream moves.
XMen  park         div_en       vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ four gates, no speed need
XPen  park         div_en       vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XMen
XMg1  clock_nand   clk          gate_stack  vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ clk nfet on top of the stack, threshold near the middle of clk against XPg1
XMg2  gate_stack   div_en       vss         vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ off clk, wide so the stack pulls down nearly as XMg1 alone
XPg1  clock_nand   clk          vdd         vdd   sky130_fd_pr__pfet_01v8 w=1.7  l=0.15 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ 2 times XMg1, sets the threshold near the middle of out; 2.54 um of load on out in all
XPg2  clock_nand   div_en       vdd         vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ holds clock_nand high while parked, no speed need
XMb1  clock_buf    clock_nand   vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ small, so clock_nand sees little load
XPb1  clock_buf    clock_nand   vdd         vdd   sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ twice XMb1 for equal edges
XMb2  clock_gated  clock_buf    vss         vss   sky130_fd_pr__nfet_01v8_lvt w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38  ps=5.38  $ drives stage 1's four clock gates, 7.2 um
XPb2  clock_gated  clock_buf    vdd         vdd   sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.986  as=0.986  pd=7.38  ps=7.38  $ as XMb2

* ----------------------------------------------------------------------------
* Stage 1, clocked at the input rate
* ----------------------------------------------------------------------------
* In each output stack the clocked device sits next to vss, so its gate's
* edges couple into the stack's middle node z instead of into q. With the
* clocked device next to q, the divider counting at code 0 on the inner
* rails at ff_cold pushed q1 0.2 V past vdd_l and put 2.02 V across XM32.
* Every a and y node carries 2 fF of gate, because the edges pulled them
* as far as 0.25 V below vss_l, and every x node 2 fF, because charge was
* pumped 0.2 V above vdd_l there.
XM11  x1           q1           vdd         vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ charges a1 within the low phase at ss_cold
XM12  a1           clock_gated  x1          vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ as XM11
XKx1  vdd          x1           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on x1, limits the charge pumped above vdd
XM13  a1           q1           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ single device, half the series pair
XKa1  vss          a1           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on a1, holds it near vss when q1 falls
XM14  b1           clock_gated  vdd         vdd   sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78   $ precharges b1 within the low phase at ss_cold
XM15  b1           a1           y1          vss   sky130_fd_pr__nfet_01v8_lvt w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18  ps=4.18   $ discharges b1 within the high phase
XM16  y1           clock_gated  vss         vss   sky130_fd_pr__nfet_01v8_lvt w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18  ps=4.18   $ as XM15
XKy1  vss          y1           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on y1, holds it near vss when the clock falls
XM17  q1           b1           vdd         vdd   sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78   $ drives stage 2's four clock gates within the high phase at ss_cold
XM18  z1           clock_gated  vss         vss   sky130_fd_pr__nfet_01v8_lvt w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18  ps=4.18   $ clocked device next to vss, clock edges kept off q
XM19  q1           b1           z1          vss   sky130_fd_pr__nfet_01v8_lvt w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18  ps=4.18   $ as XM18
XM1p  b1           park         vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ park pull-down, minimum to load b least
XP1p  x1           div_en       vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ parks x1 at vdd, minimum to load x least

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
XM21  x2           q2           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.9  l=0.15 ad=0.261  as=0.261  pd=2.38  ps=2.38  $ half rate, smaller than stage 1
XM22  a2           q1           x2          vdd   sky130_fd_pr__pfet_01v8 w=0.9  l=0.15 ad=0.261  as=0.261  pd=2.38  ps=2.38  $ as XM21
XKx2  vdd          x2           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on x2, limits the charge pumped above vdd
XM23  a2           q2           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum width
XKa2  vss          a2           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on a2, holds it near vss when q2 falls
XM24  b2           q1           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98  $ precharge at half rate
XM25  b2           a2           y2          vss   sky130_fd_pr__nfet_01v8_lvt w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ stacked evaluate at half rate
XM26  y2           q1           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ as XM25
XKy2  vss          y2           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on y2, holds it near vss when the clock falls
XM27  q2           b2           vdd         vdd   sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ drives stage 3's four clock gates
XM28  z2           q1           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ clocked device next to vss, clock edges kept off q
XM29  q2           b2           z2          vss   sky130_fd_pr__nfet_01v8_lvt w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ as XM28
XM2p  b2           park         vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ park pull-down, minimum to load b least
XP2p  x2           div_en       vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ parks x2 at vdd, minimum to load x least

* ----------------------------------------------------------------------------
* Stage 3
* ----------------------------------------------------------------------------
XM31  x3           q3           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ quarter rate
XM32  a3           q2           x3          vdd   sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ as XM31
XKx3  vdd          x3           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on x3, limits the charge pumped above vdd
XM33  a3           q3           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum width
XKa3  vss          a3           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on a3, holds it near vss when q3 falls
XM34  b3           q2           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum width
XM35  b3           a3           y3          vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ stacked evaluate at quarter rate
XM36  y3           q2           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ as XM35
XKy3  vss          y3           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on y3, holds it near vss when the clock falls
XM37  q3           b3           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ drives stage 4's four clock gates
XM38  z3           q2           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ clocked device next to vss, clock edges kept off q
XM39  q3           b3           z3          vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ as XM38
XM3p  b3           park         vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ park pull-down, minimum to load b least
XP3p  x3           div_en       vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ parks x3 at vdd, minimum to load x least

* ----------------------------------------------------------------------------
* Stage 4
* ----------------------------------------------------------------------------
XM41  x4           q4           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ eighth rate, as stage 3
XM42  a4           q3           x4          vdd   sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ as XM41
XKx4  vdd          x4           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on x4, limits the charge pumped above vdd
XM43  a4           q4           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum width
XKa4  vss          a4           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on a4, holds it near vss when q4 falls
XM44  b4           q3           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum width
XM45  b4           a4           y4          vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ stacked evaluate, as stage 3
XM46  y4           q3           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ as XM45
XKy4  vss          y4           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2 fF on y4, holds it near vss when the clock falls
XM47  q4           b4           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ drives the output inverter
XM48  z4           q3           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ clocked device next to vss, clock edges kept off q
XM49  q4           b4           z4          vss   sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ as XM48
XM4p  b4           park         vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ park pull-down, minimum to load b least
XP4p  x4           div_en       vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ parks x4 at vdd, minimum to load x least

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
XMo   div16        q4           vss         vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ one flop's clock pin and its wire
XPo   div16        q4           vdd         vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ twice the n width for equal edges

.ends maid_tspc16
