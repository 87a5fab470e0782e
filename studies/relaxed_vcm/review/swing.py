# Open-loop gain against output level with both inputs at vcm
import sys
from common import pick, deck, run_all

LEVELS = [round(-0.30 + 0.02 * k, 2) for k in range(31)]
BODY = """vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
.include $ROOT/build/relaxed_ota/bias.spice
ib ibias 0 {ibias}
xdut vinp vinn vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}
cwire vout 0 95f
rcm vcm ref 1g
ccm ref 0 1
vin vinp ref dc 0 ac 1
vlevel vout vtap dc 0
rfb vtap vinn 1g
cfb vinn 0 1
.control
""" + "".join(f"""alter vlevel dc = {level}
op
let s{k}_out = v(vout) - v(vcm)
let s{k}_in = v(vinn) - v(vcm)
print s{k}_out s{k}_in
ac lin 1 1 1
let s{k}_gain = db(mag(v(vout) / (v(vinp) - v(vinn))))
print s{k}_gain
""" for k, level in enumerate(LEVELS)) + ".endc\n.end\n"

corners = pick(sys.argv[1] if len(sys.argv) > 1 else "all")
results = run_all([(deck(c, BODY, "gain against output level"), f"swing_{c.name}") for c in corners])
print("corner  vcm  | gain dB at vout-vcm = -0.18, 0, +0.18 | range of vout-vcm with gain >= 50 dB | input offset at ends")
for corner, (values, log) in zip(corners, results):
    points = [(values[f"s{k}_out"], values[f"s{k}_gain"], values[f"s{k}_in"]) for k in range(len(LEVELS))]
    good = [out for out, gain, _ in points if gain >= 50]
    def near(target):
        return min(points, key=lambda p: abs(p[0] - target))
    print(f"{corner.name:14s} | {near(-0.18)[1]:6.1f} ({near(-0.18)[0]:+.3f}) {near(0)[1]:6.1f} {near(0.18)[1]:6.1f} ({near(0.18)[0]:+.3f})"
          f" | {min(good):+.3f} to {max(good):+.3f} V" if good else f"{corner.name} no level with 50 dB", flush=True)
    with open(log.parent / "points.txt", "w") as out:
        out.write("\n".join(f"{o:+.4f} {g:.2f} {i:+.5f}" for o, g, i in points) + "\n")
