"""Detector schematic writer"""

import os

HERE = os.path.dirname(os.path.abspath(__file__))

# Sizes that the schematic's notes explain
P = dict(wsq=48, ngsq=12, lsq=0.13, c1=13, wfix=24, ngfix=12, lrl=144, wsw=16, wdum=8,
         waz=8, laz=1, caz=25.8, wsink=32, ngsink=16, wfol=24, ngfol=4)

out = []
pin = [0]
def nxt():
    pin[0] += 1
    return pin[0]
def T(text, x, y, size=0.2):
    out.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")
def lab(x, y, net, flip):
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=p{nxt()} lab={net}}}")
def mos(kind, name, x, y, d, g, s, b, w, l, ng, note=None, tx=None, ty=None):
    out.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
    top, bot = (d, s) if kind == "nmos" else (s, d)
    lab(x + 20, y - 30, top, 1)
    lab(x - 20, y, g, 0)
    lab(x + 20, y + 30, bot, 1)
    lab(x + 20, y, b, 1)
    if note:
        T(note, x - 60 if tx is None else tx, y + 60 if ty is None else ty)
def two(sym, name, x, y, a, b, params, note=None, tx=None, ty=None):
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {params}}}")
    lab(x, y - 30, a, 0)
    lab(x, y + 30, b, 0)
    if note:
        T(note, x - 60 if tx is None else tx, y + 60 if ty is None else ty)
def cmim(name, x, y, a, b, side, note=None, **k):
    two("sg13g2_pr/cap_cmim.sym", name, x, y, a, b, f"model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X", note, **k)
def res(kind, name, x, y, a, b, w, l, note=None, **k):
    two(f"sg13g2_pr/{kind}.sym", name, x, y, a, b, f"w={w}e-6 l={l}e-6 model={kind} body=vss spiceprefix=X b=0 m=1", note, **k)

out += ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
T("Detector with two sampled holds", 40, -1560, 0.5)
T("Typed out by design/detector_sch.py: change the script and run it again", 40, -1510)
for i, (kind, net) in enumerate([("ipin", "rfsense"), ("ipin", "sample_a"), ("ipin", "sample_b"), ("opin", "va"),
                                 ("opin", "vb"), ("iopin", "ib"), ("iopin", "vdd"), ("iopin", "vss")]):
    out.append(f"C {{{kind}.sym}} 60 {-1460 + 30 * i} 0 0 {{name=p{nxt()} lab={net}}}")

# Bias
T("Bias and replica", 200, -1460, 0.3)
mos("nmos", "M1", 240, -1200, "ib", "ib", "vss", "vss", 10, 1, 2, "reference diode, pin near 0.4 V")
mos("nmos", "M2", 440, -1200, "pb", "ib", "vss", "vss", 2, 1, 1, "10 uA for the PMOS reference")
mos("pmos", "M3", 640, -1300, "pb", "pb", "vdd", "vdd", 8, 1, 4, "PMOS reference, 2 um fingers throughout", ty=-1370)
mos("pmos", "M4", 840, -1300, "ndr", "pb", "vdd", "vdd", 8, 1, 4, "10 uA into the replica", ty=-1370)
mos("nmos", "M5", 840, -1120, "ndr", "ndr", "vss", "vss", P['wsq'] // 4, P['lsq'], P['ngsq'] // 4,
    "replica of M9, a quarter of its fingers,\nso M9 runs 40 uA on the same gate bias", ty=-1060)
mos("pmos", "M6", 1040, -1300, "vc", "pb", "vdd", "vdd", 4, 1, 2, "5 uA load of the boost stage", ty=-1370)
mos("nmos", "M7", 1040, -1120, "vc", "nd", "vss", "vss", 2, 0.5, 1,
    "cascode boost: sets nd near 0.35 V and lowers the cascode's input\n"
    "resistance. With a plain cascode at 2.5 uA the output resistance of M9\n"
    "took half of the signal current (13.6 against 26 mV at ss_hot).", ty=-1060)

# Square law
T("Square-law detector", 200, -940, 0.3)
cmim("C1", 240, -820, "rfsense", "vg", P['c1'], "250 fF coupling into the gate of M9", tx=160, ty=-760)
res("rhigh", "R1", 440, -820, "ndr", "vg", 0.5, 2, "5 kOhm, so the gate bias\nrecovers in under 1 ns", tx=380, ty=-760)
cmim("C2", 640, -820, "ndr", "vss", 5.8, "keeps RF out of the replica,\nkept small for speed", tx=580, ty=-760)
mos("nmos", "M9", 840, -820, "nd", "vg", "vss", "vss", P['wsq'], P['lsq'], P['ngsq'],
    "square-law device near weak inversion; the least\nlength gives the most detected current for its\ngate capacitance (0.4 uA for 0.5 dB at ss_hot, 35.5 mV)", ty=-760)
cmim("C3", 1060, -820, "nd", "vss", 9, "120 fF RF shunt, first filter pole. With\n30 fF the output IM3 slope at ss_cold\nwas 2.2 against 3 (model bench)", tx=1000, ty=-760)
mos("nmos", "M10", 1240, -900, "vn", "vc", "nd", "vss", 4, 0.3, 1, "cascode, 3.5 uA at zero", tx=1180, ty=-840)
mos("pmos", "M11", 1440, -960, "nq", "pb", "vdd", "vdd", P['wfix'], 1, P['ngfix'], "30 uA cancels most of the 40 uA of M9", ty=-1030)
mos("pmos", "M12", 1440, -820, "nd", "vss", "nq", "vdd", 12, 0.5, 6, "gate at vss: shields pb from the nd swing", ty=-760)
res("rppd", "R2", 1700, -900, "vdd", "vn", 0.5, P['lrl'],
    "75 kOhm load, rppd for a flat temperature slope:\n25 mV for 0.5 dB at ss_hot with 35.5 mV at rfout,\nand about 2.5 ns with the 35 fF on vn", tx=1640, ty=-840)

# Zeroing
T("Level zeroing in reset", 200, -640, 0.3)
T("While both holds track (reset only) the amplifier sets the trim source so that vn sits at vref,\n"
  "and the trim gate is held from then on. This takes out the replica and cancellation mismatch and\n"
  "the tone's own detected current, so the held level is the same for any gain and sample.", 200, -610)
mos("pmos", "M27", 240, -440, "nd", "naz", "vdd", "vdd", P['waz'], P['laz'], 1,
    "trim source at the square-law drain,\nabout 6.5 uA at zero without the tone;\nthe tone's detected current is added to it", tx=180, ty=-380)
cmim("C12", 440, -440, "naz", "vdd", P['caz'], "1 pF trim hold against vdd:\nits leakage moved fo 0.07 mV\nin 590 ns at ss_hot", tx=380, ty=-380)
mos("nmos", "M28", 640, -440, "naz", "az", "ob", "vss", 0.5, 0.5, 1, "trim switch, long\nto cut hot leakage", tx=580, ty=-380)
mos("nmos", "M29", 840, -440, "naz", "azb", "naz", "vss", 0.25, 0.5, 1, "half-size dummy", tx=780, ty=-380)
mos("nmos", "M30", 1040, -400, "azb", "sample_a", "nx", "vss", 1, 0.13, 1)
mos("nmos", "M31", 1040, -280, "nx", "sample_b", "vss", "vss", 1, 0.13, 1)
mos("pmos", "M32", 1240, -500, "azb", "sample_a", "vdd", "vdd", 1, 0.13, 1)
mos("pmos", "M33", 1440, -500, "azb", "sample_b", "vdd", "vdd", 1, 0.13, 1)
mos("pmos", "M34", 1640, -500, "az", "azb", "vdd", "vdd", 1, 0.13, 1)
mos("nmos", "M35", 1640, -380, "az", "azb", "vss", "vss", 0.5, 0.13, 1)
T("az high while sample_a and sample_b are both high", 1040, -220)
mos("nmos", "M36", 240, -120, "nt", "ib", "vss", "vss", 2.4, 1, 1, "12 uA tail: with 4 uA the\nzero slewed for over 100 ns\nafter a strong tone", tx=180, ty=-60)
mos("nmos", "M37", 440, -200, "oa", "vn", "nt", "vss", 0.5, 1, 1)
mos("nmos", "M38", 640, -200, "ob", "vref", "nt", "vss", 0.5, 1, 1)
T("small gates keep vn fast; the pair into the 1 pF\nhold sets the zeroing loop's dominant pole", 380, -140)
mos("pmos", "M39", 440, -320, "oa", "oa", "vdd", "vdd", 2, 1, 1)
mos("pmos", "M40", 640, -320, "ob", "oa", "vdd", "vdd", 2, 1, 1)
T("mirror load, 1 um long to match", 380, -400)
mos("nmos", "M41", 840, -120, "vref", "ib", "vss", "vss", 0.7, 1, 1)
res("rppd", "R3", 1040, -200, "vdd", "vref", 0.5, P['lrl'],
    "vref = vdd - 3.5 uA x R3, R3 matched to R2, so the cascode\ncarries 3.5 uA at zero and vn sits 0.26 V below vdd, which puts\nthe held level at 0.30 to 0.43 V over mismatch at ss_cold and ss_hot", tx=840, ty=-60)

# Follower and holds
T("Follower and holds", 200, 60, 0.3)
mos("nmos", "M13", 240, 220, "pf", "ib", "vss", "vss", 1, 1, 1, "5 uA", tx=180, ty=280)
mos("pmos", "M14", 440, 120, "pf", "pf", "vdd", "vdd", 8, 1, 4)
mos("pmos", "M15", 640, 120, "nf", "pf", "vdd", "vdd", 8, 1, 4)
mos("nmos", "M16", 640, 260, "nf", "nf", "vss", "vss", 2, 1, 1)
T("own bias tree: the follower's kick must not reach pb", 180, 340)
mos("nmos", "M17", 840, 260, "fo", "nf", "vss", "vss", P['wsink'], 1, P['ngsink'], "80 uA follower sink", tx=780, ty=320)
mos("nmos", "M18", 840, 120, "vdd", "vn", "fo", "vss", P['wfol'], 0.13, P['ngfol'], "follower near weak inversion, small\ngate load on vn", tx=780, ty=60)
mos("nmos", "M19", 1040, 120, "fo", "sample_a", "va", "vss", P['wsw'], 0.15, 2)
mos("nmos", "M20", 1240, 120, "fo", "sample_b", "vb", "vss", P['wsw'], 0.15, 2)
T("track switches, L=0.15 u cuts hot leakage, 16 um, so the\nswitch adds little to the follower's 1.6 ns on 2 pF. Each has a half-size dummy on the\nhold, driven from its own inverter.", 980, 60)
cmim("C4", 1060, 260, "va", "vss", 36.5)
cmim("C5", 1260, 260, "vb", "vss", 36.5)
T("2 pF holds. The comparator followers put about 28 fF on a hold\nat each swap toggle, so 1 pF lost 0.28 mV of a 5 mV difference a toggle.\nThe held level falls as the tone grows.", 1100, 320)

# Dummies
T("Switch dummies", 1400, 60, 0.3)
mos("pmos", "M21", 1440, 120, "sample_an", "sample_a", "vdd", "vdd", 1, 0.13, 1)
mos("nmos", "M22", 1440, 240, "sample_an", "sample_a", "vss", "vss", 0.5, 0.13, 1)
mos("pmos", "M23", 1640, 120, "sample_bn", "sample_b", "vdd", "vdd", 1, 0.13, 1)
mos("nmos", "M24", 1640, 240, "sample_bn", "sample_b", "vss", "vss", 0.5, 0.13, 1)
mos("nmos", "M25", 1840, 120, "va", "sample_an", "va", "vss", P['wdum'], 0.15, 1)
mos("nmos", "M26", 2040, 120, "vb", "sample_bn", "vb", "vss", P['wdum'], 0.15, 1)
T("inverters, so each dummy closes just after its switch opens", 1380, 300)

# Wire loads
T("Estimated wire loads", 1900, -940, 0.3)
for i, (net, value) in enumerate([("rfsense", "10f"), ("vn", "3f"), ("fo", "5f"), ("va", "3f"), ("vb", "3f")]):
    x = 1900 + 100 * i
    out.append(f"C {{capa.sym}} {x} -840 0 0 {{name=C{6 + i} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
    lab(x, -870, net, 0)
    lab(x, -810, "vss", 0)
T("each an estimated wire load", 1900, -780)

# Write the schematic beside this script
with open(os.path.join(HERE, "detector.sch"), "w") as handle:
    handle.write("\n".join(out) + "\n")
