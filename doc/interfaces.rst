Block interfaces
================

This chapter fixes what passes between the leaf blocks of the lane: supplies,
signal levels, bias, the order of ports and the timing of each crossing. A
block may be redesigned freely inside these limits. The lane netlists in
``ip/levels`` connect the blocks exactly as described here.

Supplies and levels
-------------------

===========  =========================  ==========================================
Net          Nominal                    Use
===========  =========================  ==========================================
vdd          2.5 V (2.375 to 2.625 V)   npn13G2 CML, output stage, bias, sensing
vddl         1.2 V (1.14 to 1.26 V)     sg13_lv CMOS: TSPC ranks, dividers, comparator
gnd          0 V                        substrate and return of both supplies
===========  =========================  ==========================================

Every CML signal is differential. Its high level is vdd and its low level is
vdd minus 0.3 V (600 mVppd), within 15% over the corners. Outputs are taken at
the collectors, and every CML input accepts that level. A block whose inner
stage needs a lower input level carries its own emitter followers. The one
exception is the predriver, whose outputs sit one Vbe lower to drive the output
pairs directly. CMOS signals swing from gnd to vddl.

Device limits hold in DC and in transient at every corner:

* sg13_lv sees at most 1.32 V between any two terminals in DC. In transient,
  TSPC dynamic nodes and fast CMOS edges reach 1.38 to 1.54 V for up to a
  clock phase, as the kit's own flip-flops do (1.42 V at typical, 1.50 V at
  fast); this is not yet held to a limit.
* An npn13G2 whose base is fed from a high impedance (mirrors, sinks, current
  sources) stays below 1.6 V Vce while the output tails carry current. Its
  instance name starts with ``xqs``. At modulation code 0 the tails carry none
  and the pads rise toward vdd, so the reference's peak-threshold sinks can
  exceed the limit. With bias code 0 as well, the output stage's beta helpers
  carry no current and can exceed it too.
* Every other npn13G2 is a signal device and stays below 2.0 V Vce, static
  data and burst idle included, and above 0.4 V while it conducts. An idle
  device that carries no current may sit lower. Its instance name starts with
  ``xq`` but not ``xqs``.
* Every npn13G2 carries at most 3 mA per emitter (Nx emitters carry 3 mA each).

MOS instances give ``as``, ``ad``, ``ps`` and ``pd`` explicitly, with a
0.34 um diffusion length (``as = w * 0.34u``, ``ps = 2 * (w + 0.34u)`` for a
single finger). Each block carries its wire loads as plain capacitors, each
commented as an estimate.

Bias
----

The ``bias`` port of a CML block is the gate voltage of the unit current sink,
an sg13_lv_nmos of W = 4 um and L = 0.5 um that carries 100 uA at Vds of 0.3 V
and above. A block takes N units for N times 100 uA. Where a sink's drain can
rise above 1.2 V it is cascoded by an sg13_hv_nmos or replaced by a resistor.
Emitter-follower pull-downs are resistors or such sinks.

The calibration currents travel as currents:

=================  ==============================================================
Link               Current
=================  ==============================================================
bias idacm         30 uA sourced into the modulation DAC's iref pin
bias idacb         10 uA sourced into the bias DAC's iref pin
DAC out            sinks code / 1024 x 8 x I(iref), so 240 uA and 80 uA full scale
tap_bias in        diode-connected sg13_hv_pmos, 32 units of W = 8 um, L = 1 um, that
                   the modulation DAC pulls its current through
tap_bias outputs   source npre/32, (32 - npre - npost)/32 and npost/32 of I(in)
output tails       100 x the current in each tail input, 24 mA full scale in all
output sinks       100 x the current that the bias DAC pulls from ibsink, per pad
output keepers     50 x I(in) per pad while tx_on is low, mirrored from ibkeep
=================  ==============================================================

The ibkeep port of the output stage is the gate net of the tap_bias input diode,
so one unit pMOS on that gate carries I(in) / 32.

Ports
-----

Port order is as listed. Buses are written bit by bit, least significant bit
first.

================  ====================================================================
Block             Ports
================  ====================================================================
tspc_mux2         a b clk y vddl gnd
tspc_divider      clk q qb vddl gnd
cml_to_cmos       inp inn out vdd vddl gnd
cmos_to_cml       d outp outn bias vdd vddl gnd
cml_mux2          ap an bp bn ckp ckn outp outn bias vdd gnd
cml_dff           dp dn ckp ckn qp qn bias vdd gnd
cml_mux4          d0p d0n d1p d1n d2p d2n d3p d3n ckip ckin ckqp ckqn outp outn bias vdd gnd
clock_buffer      ckip ckin ckqp ckqn oip oin oqp oqn bias vdd gnd
cml_divider       ckp ckn oip oin oqp oqn bias vdd gnd
predriver         inp inn outp outn bias vdd gnd
output_stage      prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep
                  tx_on padp padn vdd gnd
pad               pad vdd gnd
current_dac       code0 .. code9 iref out vdd vddl gnd
tap_bias          in pre0 pre1 pre2 post0 post1 post2 post3 outpre outmain outpost
                  vdd vddl gnd
bias              iref on tail idacm idacb vdd gnd
bandgap           vbg vdd gnd
reference         vbg vsense vcm thrcm thrpk bleed vdd gnd
peak_detector     pad out bleed vdd gnd
cm_detector       padp padn out bleed vdd gnd
sense_select      peakp peakn cm thrpk thrcm sel0 sel1 swap inp inn vdd vddl gnd
comparator        inp inn clk out vddl gnd
================  ====================================================================

Function and load of each block
-------------------------------

tspc_mux2
  Samples a and b on the rising edge of clk. y shows that a during the low
  phase that follows and that b during the next high phase, with no other
  transition. Sixteen run at 312.5 MHz and eight at 625 MHz. Each drives one
  tspc_mux2 input or one cmos_to_cml input.

tspc_divider
  q toggles on each rising edge of clk; qb is its complement. Three in a chain
  make 625, 312.5 and 156.25 MHz. The 312.5 MHz one (clk_ser) drives sixteen
  tspc_mux2 clocks, the clocks of 32 launch flip-flops (sg13g2_dfrbpq_1) and the
  next divider, so its outputs carry their own buffers.

cml_to_cmos
  Turns one 1.25 GHz CML phase into a vddl clock with 50 +/- 5% duty for the
  first tspc_divider.

cmos_to_cml
  Turns one 1.25 Gb/s CMOS stream into CML for one cml_mux2 data input.

cml_mux2
  Samples a and b on the falling edge of ck (ckp - ckn). out shows that a during
  the following high phase of ck and that b during the low phase after it.
  Drives one cml_dff.

cml_dff
  q takes d on the rising edge of ck. Drives one data input of each of the
  three cml_mux4.

cml_mux4
  Quarter-rate 4:1. out shows d0 while I is high and Q low (slot 0), d1 while
  both are high (slot 1), d2 while I is low and Q high (slot 2) and d3 while
  both are low (slot 3); Q lags I by 90 degrees. Drives one predriver.

clock_buffer
  Terminates each input line with 50 ohm (rsil) to vdd and buffers I and Q.
  The bench drives each line from 50 ohm, so the input swings 0.4 V below vdd.
  The I output drives three cml_mux4, two cml_dff and the cml_divider; the Q
  output drives three cml_mux4 and two cml_dff.

cml_divider
  Divides the 2.5 GHz I clock by two. oi changes on rising edges of ck and oq
  on falling edges, so oq lags oi by 90 degrees at 1.25 GHz. oi drives two
  cml_mux2 and the cml_to_cmos; oq drives two cml_mux2.

predriver
  Emitter followers from a cml_mux4 output to one pair of the output stage.
  Outputs sit one Vbe below the CML levels with at least 0.3 V single-ended
  swing, and drive the main pair's input capacitance with 10 to 90% rises of
  18 to 27 ps and falls of 24 to 45 ps over the five corners (predriver unit
  bench); the plan's aim of 25 ps is met by the rises only.

output_stage
  Three npn13G2 pairs on the pads, pre and post wired inverted, each tail 100
  times its input current. rsil terminations to vdd of 46.0 ohm at 27 C on the
  typical sheet (50 ohm at 55 C). Each pad has a cascoded npn sink of 100 times
  the current pulled from ibsink. tx_on (CMOS) high runs the tails; low turns
  them off and turns on keeper sinks of 50 x I(in) per pad, so the pad DC level
  holds. The block's own load on each pad stays under 140 fF with the
  detectors.

pad
  The kit's ESD diodes and a kit MIM plate, 200 fF together within 5%.

current_dac
  Ten-bit current sink, described under Bias. Codes are CMOS levels.

tap_bias
  The FFE split under Bias. Codes are CMOS levels; npre is 0 to 7, npost 0 to 15.

bias
  From the 100 uA reference current, the CML tail bias and the two DAC
  reference currents. on (CMOS) high enables it.

bandgap
  About 1.2 V with its own start-up, within 1.5% over the corners.

reference
  From vbg and the vdd sense line: thrcm is vsense - 0.5 V less one follower Vbe
  at the detector's conduction current, and thrpk is vcm + 0.2 V, both formed
  from a bandgap current in rsil resistors. bleed is the bias of the detectors'
  discharge sinks. vcm is the cm_detector output and is loaded by less than
  0.1 uA.

peak_detector
  An npn13G2 follower from the pad charges a hold capacitor at out, which a
  sink on bleed discharges. out reads the pad's high level less one Vbe.

cm_detector
  A high-value midpoint of the pads and a follower at twice the bleed current,
  so out reads the common mode less the same Vbe as the peak detectors.

sense_select
  sel = 0 compares peakp with thrpk, 1 peakn with thrpk, 2 and 3 cm with thrcm.
  swap = 1 exchanges the two before the rsil dividers that bring them into the
  comparator's input range. Select and swap are CMOS levels.

comparator
  sg13_lv StrongARM with SR latch at vddl. out is high when inp is above inn at
  the rising edge of clk, and holds until the next one.

Timing of the data path
-----------------------

The four quarter phases of the 2.5 GHz clock are I rising (phase 0), Q rising
(1), I falling (2) and Q falling (3). Slot k of the output is the 100 ps window
that opens on phase k.

================  =========================================================
Stage             Timing
================  =========================================================
launch flip-flops clk_ser rising edge; ser_data changes one clock-to-Q later
TSPC rank 1       clk_ser (312.5 MHz); samples on the rising edge
TSPC rank 2       625 MHz; clk_ser is that clock divided on its rising edges
cml_mux2 0 and 1  clocked by oi of the divider
cml_mux2 2 and 3  clocked by oq of the divider
retimer k         launches on the edge that opens slot k + 2: ck = I inverted,
                  Q inverted, I, Q for k = 0 to 3
cml_mux4          main reads stream k in slot k, pre stream k + 1, post k - 1
================  =========================================================

Taking an oi falling edge as time zero, cml_mux2 0 and 1 sample at 0 and
cml_mux2 2 and 3 at 200 ps, so the CMOS streams must hold from before 0 to
after 200 ps. Their changes are best placed about 300 ps before the oi falling
edge, midway between a 200 ps sample and the next 0 ps sample. The cml_to_cmos
phase (oi, oi inverted, oq or oq inverted) is chosen in the clock tree netlist
to place them there. Stream k of the 8:4 stage is then sampled by its retimer
at least 125 ps inside its 400 ps window at the typical corner.

Each divider may start in either state. That only delays the data by whole
clock periods and never reorders it.

Bit order
---------

A half-word of 32 bits is sent least significant first. Serial position p goes
through the cml_mux4 slot p mod 4, cml_mux2 input bit 2 of p, rank 2 input bit 3
of p and rank 1 input bit 4 of p, so it leaves on ser_data bit
8 (p mod 4) + 4 p[2] + 2 p[3] + p[4]. ``rtl/serial_map.sv`` holds this map and is
the only copy.
