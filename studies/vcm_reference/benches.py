import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

EXTRA = {
    "supply": ("print idd_ua",
               "print idd_ua\n"
               f"let ib_buffer_ua = {device('MB5')}[id] * 1e6\n"
               f"let r_pseudo_gohm = (1 / {device('MR1')}[gds] + 1 / {device('MR2')}[gds]) / 1e9\n"
               "let vcm_op = v(vcm)\n"
               "print ib_buffer_ua r_pseudo_gohm vcm_op"),
    "psrr": ("print psrr_db",
             "print psrr_db\n"
             "let vcm_ripple_db = db(v(vcm)[0])\n"
             "let vf_ripple_db = db(v(xdut.vf)[0])\n"
             "let vraw_ripple_db = db(v(xdut.vraw)[0])\n"
             "print vcm_ripple_db vf_ripple_db vraw_ripple_db"),
    "noise": ("print vn_nvrthz",
              "print vn_nvrthz\n"
              "noise v(vcm) vin dec 10 10k 100k\n"
              "setplot noise3\n"
              "let vcm_noise_nvrthz = onoise_spectrum[0] * 1e9\n"
              "print vcm_noise_nvrthz"),
    "vcm_load": ("print vcm_error_uv",
                 "print vcm_error_uv\n"
                 "meas tran vf_quiet find v(xdut.vf) at=100n\n"
                 "meas tran vf_sampled find v(xdut.vf) at=728.92n\n"
                 "let vf_shift_uv = (vf_sampled - vf_quiet) * 1e6\n"
                 "meas tran vcm_peak max v(vcm) from=100n to=740n\n"
                 "let vcm_kick_mv = (vcm_peak - vcm_quiet) * 1e3\n"
                 "print vf_shift_uv vcm_kick_mv"),
}
FIGURE = {"supply": "idd_ua", "psrr": "psrr_db", "noise": "vn_nvrthz", "vcm_load": "vcm_error_uv"}


def one(job):
    bench, corner = job
    old, new = EXTRA[bench]
    text = bench_deck(bench, corner).replace(old, new)
    name = f"{bench}_{corner}"
    save(text, name)
    try:
        result = run(text, name, (FIGURE[bench],))
    except Exception as error:
        return job, f"ERROR {str(error)[:400]}"
    return job, result.figures


if __name__ == "__main__":
    benches = sys.argv[1].split(",")
    names = sys.argv[2].split(",") if len(sys.argv) > 2 else list(CORNERS)
    jobs = [(bench, corner) for bench in benches for corner in names]
    with ThreadPoolExecutor(max_workers=int(sys.argv[3]) if len(sys.argv) > 3 else 1) as pool:
        for (bench, corner), figures in pool.map(one, jobs):
            print(bench, corner, figures, flush=True)
