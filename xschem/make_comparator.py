#!/usr/bin/env python3
"""Writes the comparator schematic with the sheet of make_schematics.py. Edit this script, not the .sch file."""
from pathlib import Path

from make_schematics import Sheet

sheet = Sheet()


def mos(kind, name, x, y, d, g, s, b, w, l, ng=1):
    sheet.mos(x, y, name, "nmos" if kind == "n" else "pmos", w, l, ng, d, g, s, b, "")


def cap(name, x, y, net, value):
    sheet.wire_load(x, y, name, value, net)


text = sheet.text

ports = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("ipin", "trim4"), ("ipin", "trim3"),
         ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0"), ("opin", "outp"), ("opin", "outn"),
         ("iopin", "vdd"), ("iopin", "vss")]
for i, (kind, net) in enumerate(ports):
    sheet.pin(kind, -400, -1200 + 40 * i, net)

P = dict(wpair="18u", lpair="0.2u", ngpair=6, wtail="0.15u", ltail="0.9u", wmi="3u", lmi="0.3u", wu="0.15u", lu="0.36u")
# first stage
mos("p", "MTAIL", 0, -1200, "tail", "tg", "vdd", "vdd", P["wtail"], P["ltail"])
text(60, -1240, "Long narrow tail: limits the first-stage current so the pair stays in weak inversion and the trim step holds over common mode")
mos("p", "M1", 0, -1000, "fp", "inp", "tail", "vdd", P["wpair"], P["lpair"], P["ngpair"])
mos("p", "M2", 300, -1000, "fn", "inn", "tail", "vdd", P["wpair"], P["lpair"], P["ngpair"])
text(0, -940, "Input pair: wide for weak inversion (I/gm near nkT/q), W*L 3.6 um2 for 1.6 mV offset sigma, gate about 23 fF. Bulk on vdd: with the bulk on the tail the drain junction bias, and so the step, moved with common mode")
mos("n", "MR1", 0, -800, "fp", "clkb", "vss", "vss", "0.15u", "0.13u")
mos("n", "MR2", 300, -800, "fn", "clkb", "vss", "vss", "0.15u", "0.13u")
text(0, -740, "Reset of the first-stage nodes to vss while clk is low; minimum size to keep the node capacitance down")
# second stage
mos("n", "MIA", 700, -1000, "xa", "fn", "vss", "vss", P["wmi"], P["lmi"])
mos("n", "MIB", 1000, -1000, "xb", "fp", "vss", "vss", P["wmi"], P["lmi"])
text(700, -940, "Second-stage inputs: wide so they conduct from about 0.3 V on the first-stage nodes, before the pair runs out of headroom at 0 V common mode")
mos("n", "MNA", 700, -1200, "sb", "rb", "xa", "vss", "0.5u", "0.13u")
mos("n", "MNB", 1000, -1200, "rb", "sb", "xb", "vss", "0.5u", "0.13u")
mos("p", "MPA", 700, -1400, "sb", "rb", "vdd", "vdd", "0.5u", "0.13u")
mos("p", "MPB", 1000, -1400, "rb", "sb", "vdd", "vdd", "0.5u", "0.13u")
mos("p", "MRS", 1300, -1400, "sb", "clk", "vdd", "vdd", "0.3u", "0.13u")
mos("p", "MRR", 1600, -1400, "rb", "clk", "vdd", "vdd", "0.3u", "0.13u")
text(700, -1480, "Latch in series with the inputs, so no static current once it has decided; sb and rb are precharged to vdd while clk is low")
# isolating inverters and SR latch
mos("p", "MIS1", 1300, -1000, "s", "sb", "vdd", "vdd", "0.3u", "0.13u")
mos("n", "MIS0", 1300, -800, "s", "sb", "vss", "vss", "0.15u", "0.13u")
mos("p", "MIR1", 1600, -1000, "r", "rb", "vdd", "vdd", "0.3u", "0.13u")
mos("n", "MIR0", 1600, -800, "r", "rb", "vss", "vss", "0.15u", "0.13u")
text(1300, -740, "Inverters keep the SR latch state off sb and rb; a NAND latch there gave a state-dependent load and millivolts of hysteresis")
mos("p", "MS1", 2000, -1400, "s1", "r", "vdd", "vdd", "0.3u", "0.13u")
mos("p", "MS2", 2000, -1200, "outp", "outn", "s1", "vdd", "0.3u", "0.13u")
mos("n", "MS3", 2000, -1000, "outp", "r", "vss", "vss", "0.15u", "0.13u")
mos("n", "MS4", 2300, -1000, "outp", "outn", "vss", "vss", "0.15u", "0.13u")
mos("p", "MS5", 2600, -1400, "s2", "s", "vdd", "vdd", "0.3u", "0.13u")
mos("p", "MS6", 2600, -1200, "outn", "outp", "s2", "vdd", "0.3u", "0.13u")
mos("n", "MS7", 2600, -1000, "outn", "s", "vss", "vss", "0.15u", "0.13u")
mos("n", "MS8", 2900, -1000, "outn", "outp", "vss", "vss", "0.15u", "0.13u")
text(2000, -940, "NOR SR latch holds the decision through reset; drives one kit buffer input each")
# clock and tail gate
mos("p", "MCI1", 2000, -700, "clkb", "clk", "vdd", "vdd", "0.3u", "0.13u")
mos("n", "MCI0", 2000, -550, "clkb", "clk", "vss", "vss", "0.15u", "0.13u")
mos("p", "MD1", 2300, -700, "d1", "s", "vdd", "vdd", "0.3u", "0.13u")
mos("p", "MD2", 2300, -550, "rdy", "r", "d1", "vdd", "0.3u", "0.13u")
mos("n", "MD3", 2600, -550, "rdy", "s", "vss", "vss", "0.15u", "0.13u")
mos("n", "MD4", 2900, -550, "rdy", "r", "vss", "vss", "0.15u", "0.13u")
mos("p", "MG1", 2300, -400, "tg", "clk", "vdd", "vdd", "0.15u", "0.13u")
mos("p", "MG2", 2600, -400, "tg", "rdy", "vdd", "vdd", "0.15u", "0.13u")
mos("n", "MG3", 2300, -250, "tg", "clk", "g1", "vss", "0.15u", "0.13u")
mos("n", "MG4", 2600, -250, "g1", "rdy", "vss", "vss", "0.15u", "0.13u")
text(2000, -180, "The tail turns off once s or r rises, so the first-stage nodes stop near 0.5 V instead of charging to vdd (energy per decision about a third)")
# trim
x = 0
for k in range(5):
    mos("p", f"MT{k}P", x, -500, f"t{k}b", f"trim{k}", "vdd", "vdd", "0.3u", "0.13u")
    mos("n", f"MT{k}N", x, -350, f"t{k}b", f"trim{k}", "vss", "vss", "0.15u", "0.13u")
    n = 1 << k
    mos("p", f"MUA{k}[{n-1}:0]", x, -150, f"trim{k}", "fn", f"trim{k}", "vdd", P["wu"], P["lu"])
    mos("p", f"MUB{k}[{n-1}:0]", x, 50, f"t{k}b", "fp", f"t{k}b", "vdd", P["wu"], P["lu"])
    x += 300
text(0, 120, "Trim units: PMOS gate capacitors on fn and fp. Source and drain at vdd invert the channel (unit on), at 0 V they leave only overlap (unit off).")
text(0, 150, "Bit k sets 2^k units on fn, its complement 2^k units on fp, so the total stays 31 units. 0.15u x 0.36u gives a step of about 0.75 mV at slow and 1.05 mV at fast.")
# wire loads
loads = [("fp", "2f"), ("fn", "2f"), ("tail", "2f"), ("xa", "0.5f"), ("xb", "0.5f"), ("sb", "1f"), ("rb", "1f"),
         ("s", "1f"), ("r", "1f"), ("s1", "0.5f"), ("s2", "0.5f"), ("clkb", "1f"), ("tg", "1f"), ("rdy", "1f"),
         ("d1", "0.5f"), ("g1", "0.5f")] + [(f"t{k}b", "1f") for k in range(5)]
x = 0
for i, (net, value) in enumerate(loads):
    cap(f"CW{i}", x, 400, net, value)
    x += 120
text(0, 480, "Estimated wire loads")
text(-400, -1300, "Generated by xschem/make_comparator.py, edit that script")
sheet.write(Path(__file__).resolve().parent / "comparator.sch")
