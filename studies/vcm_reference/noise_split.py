import sys

from common import *

# The buffer drives an internal node, so an ideal source on the pin gives the OTA's own noise.
DETACHED = (PROPOSAL.replace("xMB2 vcm vcm btail btail", "xMB2 vbuf vbuf btail btail")
            .replace("xMB4 vcm bm vss vss", "xMB4 vbuf bm vss vss")
            .replace("xCP vcm vss", "xCP vbuf vss"))


def body(vcm):
    text = bench_body("noise").replace("ib ibias 0 {ibias}", f"ib ibias 0 {{ibias}}\nvref vcm 0 dc {vcm}")
    return text.replace("print vn_nvrthz", "let ota_only_nvrthz = vn_nvrthz\nprint ota_only_nvrthz")


if __name__ == "__main__":
    for item in sys.argv[1:]:
        corner, vcm = item.split("=")
        name = f"noise_ota_only_{corner}"
        text = deck("noise of the OTA with an ideal vcm", corner, body(float(vcm)), DETACHED)
        save(text, name)
        print(corner, run(text, name, ("ota_only_nvrthz",)).figures, flush=True)
