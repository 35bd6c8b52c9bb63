"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the specification's corners.

    .venv/bin/python sizing/gmid.py [--out build/gmid] [--plots]

One device per length (W = 5 um, ng = 1, Vsb = 0) at |Vds| = 0.3 and 0.6 V; PMOS values are
magnitudes. fT = gm / (2 pi Cgg) with Cgg = cgg + cgsol + cgdol; Vdsat = 2 / (gm/ID) beside the
model's vdss.
"""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "snesense.limits.toml"
DEFAULT_OUT = ROOT / "build" / "gmid"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
L_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)   # 0.13 um is the kit's minimum lv length
W_UM = 5.0                                     # wide enough that narrow-width effects are small
VDS_V = (0.3, 0.6)                             # 0.3 V: a cascode's or tail's headroom; 0.6 V: mid-rail
VGS_STEP_V = 0.002                             # fine enough for linear interpolation in gm/ID
GMID_SUMMARY = (6, 8, 10, 12, 15, 18)          # the design range, strong to weak inversion
MAX_RUNS = 2                                   # at most two ngspice runs at once (shared cores)
PARAMS = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol")
COLUMNS = ("vds_v", "l_um", "w_um", "vgs_v", "id_a", "id_w_ua_um", "gm_id", "vth_v",
           "vdsat_v", "vdss_v", "gmro", "ft_mhz", "gm_s", "gds_s", "cgg_f")


def corners(limits=LIMITS):
    """The locked corners: name -> dict(process, vdd, temp)."""
    with open(limits, "rb") as f:
        data = tomllib.load(f)
    return {c["name"]: {"process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"])}
            for c in data["corner"]}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gmid: PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def _inst(device, i):
    return f"@n.xm{i}.n{device}"


def deck(device, corner, c, kit):
    """ngspice deck: one device per (Vds, L), all gates on one swept Vgs source."""
    pmos = device.endswith("pmos")
    lines = [
        f"* gm/ID sweep: {device} at corner {corner} ({c['process']}, {c['vdd']} V, {c['temp']} C)",
        "* Each instance has its own drain source; Vsb = 0. Gate swept 0 .. vdd in "
        f"{VGS_STEP_V * 1e3:g} mV steps.",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{c['process']}",
        f".temp {c['temp']}",
        f"vsup sup 0 {c['vdd']}",
    ]
    if pmos:
        # source and bulk at the supply, gate and drains below it
        lines.append("vgs sup g 0")
    else:
        lines.append("vgs g 0 0")
    saves = []
    i = 0
    for vds in VDS_V:
        for l in L_UM:
            i += 1
            if pmos:
                lines.append(f"vd{i} sup d{i} {vds}")
                lines.append(f"XM{i} d{i} g sup sup {device} w={W_UM}u l={l}u ng=1")
            else:
                lines.append(f"vd{i} d{i} 0 {vds}")
                lines.append(f"XM{i} d{i} g 0 0 {device} w={W_UM}u l={l}u ng=1")
            saves += [f"{_inst(device, i)}[{p}]" for p in PARAMS]
    lines += [
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(saves),
        f"dc vgs 0 {c['vdd']} {VGS_STEP_V}",
        "wrdata sweep.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_one(device, corner, c, out, kit):
    """Run one deck in out/run/<device>_<corner>/ and write out/<device>_<corner>.csv."""
    rundir = out / "run" / f"{device}_{corner}"
    rundir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", rundir / ".spiceinit")
    (rundir / "sweep.sp").write_text(deck(device, corner, c, kit))
    dat = rundir / "sweep.dat"
    if dat.exists():
        dat.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=rundir, env=env,
                       capture_output=True, text=True)
    (rundir / "ngspice.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not dat.exists():
        raise RuntimeError(f"ngspice failed for {device} {corner}: see {rundir / 'ngspice.log'}")
    rows = table_from_sweep(dat, device)
    path = out / f"{device}_{corner}.csv"
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(COLUMNS)
        for row in rows:
            w.writerow([f"{v:.6g}" for v in row])
    return path


def table_from_sweep(dat, device):
    """Rows of COLUMNS from wrdata output (a header of names, one sweep point a line)."""
    with open(dat) as f:
        names = f.readline().split()
    data = np.loadtxt(dat, skiprows=1, ndmin=2)
    col = {n: k for k, n in enumerate(names)}
    vgs = np.abs(data[:, 0])
    rows = []
    i = 0
    for vds in VDS_V:
        for l in L_UM:
            i += 1
            get = {p: np.abs(data[:, col[f"{_inst(device, i)}[{p}]"]]) for p in PARAMS}
            ids, gm, gds = get["ids"], get["gm"], get["gds"]
            cgg = get["cgg"] + get["cgsol"] + get["cgdol"]
            with np.errstate(divide="ignore", invalid="ignore"):
                gmid = gm / ids
                gmro = gm / gds
                ft = gm / (2 * math.pi * cgg) / 1e6
                vdsat = 2.0 / gmid
            for k in range(len(vgs)):
                rows.append((vds, l, W_UM, vgs[k], ids[k], ids[k] / W_UM * 1e6, gmid[k],
                             get["vth"][k], vdsat[k], get["vdss"][k], gmro[k], ft[k],
                             gm[k], gds[k], cgg[k]))
    return rows


def sweep(out=DEFAULT_OUT, limits=LIMITS):
    """Every device at every corner, at most MAX_RUNS ngspice runs at once."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    kit = pdk_root()
    cs = corners(limits)
    jobs = [(d, n, c) for d in DEVICES for n, c in cs.items()]
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        paths = list(pool.map(lambda j: run_one(j[0], j[1], j[2], out, kit), jobs))
    return paths


# lookup

_CACHE = {}


def _device(name):
    name = name.lower()
    for d in DEVICES:
        if name in (d, d.split("_")[-1]):
            return d
    raise ValueError(f"unknown device {name!r}: use nmos, pmos or {', '.join(DEVICES)}")


def load(device, corner, table_dir=DEFAULT_OUT):
    """The CSV of one device and corner as a dict of numpy columns (cached)."""
    path = Path(table_dir) / f"{_device(device)}_{corner}.csv"
    key = str(path.resolve())
    if key not in _CACHE:
        if not path.exists():
            raise FileNotFoundError(f"{path}: run sizing/gmid.py first")
        a = np.genfromtxt(path, delimiter=",", names=True)
        _CACHE[key] = {n: a[n] for n in a.dtype.names}
    return _CACHE[key]


def _branch(t, vds, l_um):
    """One curve (Vds, L), from the gm/ID peak up in Vgs, where gm/ID falls monotonically."""
    m = np.isclose(t["vds_v"], vds) & np.isclose(t["l_um"], l_um)
    if not m.any():
        raise ValueError(f"no curve at vds={vds} V, L={l_um} um")
    c = {n: v[m] for n, v in t.items()}
    order = np.argsort(c["vgs_v"])
    c = {n: v[order] for n, v in c.items()}
    ok = np.isfinite(c["gm_id"])
    c = {n: v[ok] for n, v in c.items()}
    k = int(np.argmax(c["gm_id"]))
    return {n: v[k:] for n, v in c.items()}


def _at_gmid(c, gmid):
    g = c["gm_id"]
    if not (g.min() <= gmid <= g.max()):
        raise ValueError(f"gm/ID {gmid} outside {g.min():.2f} .. {g.max():.2f} on this curve")
    # gm/ID falls with Vgs on the branch: interpolate against it reversed (rising)
    x = g[::-1]
    at = lambda n: float(np.interp(gmid, x, c[n][::-1]))
    return {"id_w": at("id_w_ua_um"), "vgs": at("vgs_v"), "vth": at("vth_v"),
            "vdsat": 2.0 / gmid, "vdss": at("vdss_v"), "gmro": at("gmro"), "ft": at("ft_mhz")}


def lookup(device, corner, l_um, gmid, vds=0.3, table_dir=DEFAULT_OUT):
    """Device figures at a gm/ID on the swept tables, interpolated linearly.

    device: "nmos"/"pmos" or the kit's name; corner: a corner of the limits file; l_um: a
    swept length, or one between two of them (then linear in log L between the two
    neighbours at the same gm/ID: an estimate); gmid in 1/V; vds 0.3 or 0.6 (|Vds|, V).
    Returns dict(id_w [uA/um], vgs [V], vth [V], vdsat = 2/(gm/ID) [V], vdss = PSP's [V],
    gmro [V/V], ft [MHz]); PMOS values are magnitudes. Raises ValueError outside the tables.
    """
    t = load(device, corner, table_dir)
    ls = np.array(L_UM)
    if np.isclose(ls, l_um).any():
        return _at_gmid(_branch(t, vds, float(ls[np.isclose(ls, l_um)][0])), gmid)
    if not (ls[0] < l_um < ls[-1]):
        raise ValueError(f"L = {l_um} um outside the swept {ls[0]} .. {ls[-1]} um")
    j = int(np.searchsorted(ls, l_um))
    lo, hi = _at_gmid(_branch(t, vds, ls[j - 1]), gmid), _at_gmid(_branch(t, vds, ls[j]), gmid)
    f = math.log(l_um / ls[j - 1]) / math.log(ls[j] / ls[j - 1])
    return {k: lo[k] + f * (hi[k] - lo[k]) for k in lo}


# summary and plots

def summary(out=DEFAULT_OUT, limits=LIMITS):
    """Text table at GMID_SUMMARY for every device, corner, |Vds| and L."""
    cs = corners(limits)
    head = (f"{'gm/ID':>5} {'ID/W':>8} {'Vgs':>6} {'Vth':>6} {'Vdsat':>6} {'vdss':>6} "
            f"{'gm*ro':>6} {'fT':>8}")
    units = (f"{'1/V':>5} {'uA/um':>8} {'V':>6} {'V':>6} {'V':>6} {'V':>6} "
             f"{'V/V':>6} {'MHz':>8}")
    lines = [
        "gm/ID tables, sizing/gmid.py: ngspice DC sweeps of the kit's sg13_lv devices,",
        f"W = {W_UM} um, ng = 1, Vsb = 0, at the corners of signoff/snesense.limits.toml.",
        "PMOS values are magnitudes. Vdsat = 2/(gm/ID) (square-law estimate); vdss is PSP's own.",
        "fT = gm/(2 pi Cgg), Cgg = intrinsic cgg + overlaps. '-' : gm/ID not reached on the curve.",
        "",
    ]
    for d in DEVICES:
        for n, c in cs.items():
            t = load(d, n, out)
            for vds in VDS_V:
                for l in L_UM:
                    lines.append(f"{d} {n} ({c['process']}, {c['vdd']} V, {c['temp']:g} C) "
                                 f"|Vds| = {vds} V  L = {l} um")
                    lines.append(head)
                    lines.append(units)
                    br = _branch(t, vds, l)
                    for g in GMID_SUMMARY:
                        try:
                            r = _at_gmid(br, g)
                        except ValueError:
                            lines.append(f"{g:>5} {'-':>8}")
                            continue
                        lines.append(f"{g:>5} {r['id_w']:8.3f} {r['vgs']:6.3f} {r['vth']:6.3f} "
                                     f"{r['vdsat']:6.3f} {r['vdss']:6.3f} {r['gmro']:6.1f} "
                                     f"{r['ft']:8.0f}")
                    lines.append("")
    text = "\n".join(lines)
    (Path(out) / "summary.txt").write_text(text)
    return text


PLOT_L = (0.13, 0.5, 2.0, 8.0)
PLOT_CORNERS = (("tt", "-"), ("ss_cold", ":"), ("ff_hot", "--"))


def plots(out=DEFAULT_OUT, docs=ROOT / "doc", vds=0.3):
    """doc/gmid_<nmos|pmos>.png: ID/W and gm*ro against gm/ID, tt, ss_cold, ff_hot."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    docs = Path(docs)
    docs.mkdir(parents=True, exist_ok=True)
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red")
    written = []
    for d in DEVICES:
        fig, (a1, a2) = plt.subplots(1, 2, figsize=(9.0, 3.8), dpi=90)
        for corner, ls in PLOT_CORNERS:
            t = load(d, corner, out)
            for l, col in zip(PLOT_L, colours):
                br = _branch(t, vds, l)
                keep = br["gm_id"] >= 3
                label = f"L={l:g} um" if corner == "tt" else None
                a1.semilogy(br["gm_id"][keep], br["id_w_ua_um"][keep], ls, color=col, lw=1.2,
                            label=label)
                a2.plot(br["gm_id"][keep], br["gmro"][keep], ls, color=col, lw=1.2)
        for corner, ls in PLOT_CORNERS:
            a2.plot([], [], ls, color="k", label=corner)
        a1.set_xlabel("gm/ID (1/V)")
        a1.set_ylabel("ID/W (uA/um)")
        a2.set_xlabel("gm/ID (1/V)")
        a2.set_ylabel("gm*ro = gm/gds (V/V)")
        a2.set_yscale("log")
        a2.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
        a2.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        a2.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        for a in (a1, a2):
            a.set_xlim(3, 28)
            a.grid(True, which="both", alpha=0.3)
        a1.legend(fontsize=7, loc="lower left")
        a2.legend(fontsize=7, loc="upper left")
        fig.suptitle(f"{d}, |Vds| = {vds} V, W = {W_UM:g} um, Vsb = 0: made by sizing/gmid.py "
                     f"(ngspice, corners tt / ss_cold / ff_hot)", fontsize=9)
        fig.tight_layout()
        path = docs / f"gmid_{d.split('_')[-1]}.png"
        fig.savefig(path)
        plt.close(fig)
        written.append(path)
    return written


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--out", default=str(DEFAULT_OUT), help="table folder (default build/gmid)")
    p.add_argument("--plots", action="store_true", help="also write doc/gmid_nmos.png, gmid_pmos.png")
    a = p.parse_args(argv)
    out = Path(a.out)
    for path in sweep(out):
        print(f"wrote {path}")
    summary(out)
    print(f"wrote {out / 'summary.txt'}")
    if a.plots:
        for path in plots(out):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
