#!/usr/bin/env python3
# ==========================================================================
# lut.py    gm/ID lookup tables from ngspice sweeps
# ==========================================================================

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LUT_DIR = ROOT / "build" / "lut"
RUN_DIR = ROOT / "build" / "work" / "ota" / "lut"


class SweepError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

# name: (MOS section, temperature, vdd, RES/CAP section)
CORNERS = {
    "tt":         ("mos_tt",  27, 1.20, "typ"),
    "ss_cold":    ("mos_ss", -40, 1.14, "wcs"),
    "ss_hot":     ("mos_ss", 105, 1.14, "wcs"),
    "fs_cold":    ("mos_fs", -40, 1.14, "typ"),
    "ff_hot":     ("mos_ff", 105, 1.26, "bcs"),
}

# Outside CI only. Passives at the opposite extreme to the transistors.
CROSSINGS = {
    "ff_cold":    ("mos_ff", -40, 1.26, "bcs"),
    "fs_hot":     ("mos_fs", 105, 1.14, "typ"),
    "ff_hot_lv":  ("mos_ff", 105, 1.14, "bcs"),
    "ss_cold_rb": ("mos_ss", -40, 1.14, "bcs"),
    "ss_hot_rb":  ("mos_ss", 105, 1.14, "bcs"),
    "ff_hot_rw":  ("mos_ff", 105, 1.26, "wcs"),
}


def table_name(section, temp):
    sign = "m" if temp < 0 else ""
    return f"{section.removeprefix('mos_')}_{sign}{abs(temp)}"


def table_for(corner):
    section, temp, _, _ = {**CORNERS, **CROSSINGS}[corner]
    return table_name(section, temp)


def all_tables():
    seen = {}
    for section, temp, _, _ in {**CORNERS, **CROSSINGS}.values():
        seen[table_name(section, temp)] = (section, temp)
    return seen


# --------------------------------------------------------------------------
# Grid and devices
# --------------------------------------------------------------------------

W_REF = 5.0
VGS = np.round(np.arange(0.0, 1.2601, 0.01), 4)
VDS = np.round(np.arange(0.0, 1.2501, 0.025), 4)
VSB = np.array([0.0, 0.2, 0.4, 0.6])
LENGTHS = np.array([0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0])

KIT_PARAMS = {
    "id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "vth": "vth",
    "vdsat": "vdss", "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "cdd": "cdd",
    "cjd": "cjd", "sid": "sid",
}

# Quantities that the kit reports with the sign of the PMOS terminal voltages
MAGNITUDES = ("id", "vth", "vdsat")


class DeviceKind:
    """How one device type is written into the sweep deck and probed."""

    def __init__(self, name, polarity, instance, probe, params, header=""):
        self.name = name
        self.polarity = polarity
        self.instance = instance
        self.probe = probe
        self.params = params
        self.header = header

    def line(self, index, length, width, bulk):
        junction = width * 0.34
        return self.instance.format(
            i=index, l=length, w=width, bulk=bulk,
            ad=f"{junction:.4g}p", pd=f"{2 * (width + 0.34):.4g}u")

    def vector(self, index, param):
        return self.probe.format(i=index, p=self.params[param])


KIT_NMOS = DeviceKind(
    "nmos", +1,
    "xn{i} d g 0 {bulk} sg13_lv_nmos w={w}u l={l}u ad={ad} as={ad} pd={pd} ps={pd}",
    "@n.xn{i}.nsg13_lv_nmos[{p}]", KIT_PARAMS)

KIT_PMOS = DeviceKind(
    "pmos", -1,
    "xp{i} dp gp 0 {bulk} sg13_lv_pmos w={w}u l={l}u ad={ad} as={ad} pd={pd} ps={pd}",
    "@n.xp{i}.nsg13_lv_pmos[{p}]", KIT_PARAMS)


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def sweep_deck(kinds, lib_lines, temp, raw_path, vgs=VGS, vds=VDS,
               vsb=VSB, lengths=LENGTHS, width=W_REF):
    """One nested DC sweep of VGS and VDS. Every (L, VSB) pair is its own
    device, so the whole grid comes out of a single run."""
    step_g = vgs[1] - vgs[0]
    step_d = vds[1] - vds[0]
    lines = [f"lut sweep {' '.join(k.name for k in kinds)} {temp} C"]
    lines += lib_lines
    lines += [f".temp {temp}", "vg g 0 0", "vd d 0 0",
              "egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]
    for j, v in enumerate(vsb):
        lines.append(f"vbn{j} bn{j} 0 {-v:.4f}")
        lines.append(f"vbp{j} bp{j} 0 {v:.4f}")
    saves = ["v(g)", "v(d)"]
    for kind in kinds:
        lines += kind.header.splitlines()
        index = 0
        for length in lengths:
            for j in range(len(vsb)):
                bulk = f"bn{j}" if kind.polarity > 0 else f"bp{j}"
                lines.append(kind.line(index, length, width, bulk))
                saves += [kind.vector(index, p) for p in kind.params]
                index += 1
    lines += [".control", "set num_threads=1", "set filetype=binary",
              "save " + " ".join(saves),
              f"dc vg {vgs[0]} {vgs[-1]} {step_g:.4f} vd {vds[0]} {vds[-1]} {step_d:.4f}",
              f"write {raw_path}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# ngspice and its raw file
# --------------------------------------------------------------------------

def run_ngspice(deck, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if spiceinit.exists():
        shutil.copy(spiceinit, run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                            capture_output=True, text=True)
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode} in {run_dir}")
    for line in (result.stdout + result.stderr).splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "no such vector" in lower:
            raise SweepError(f"ngspice: {line.strip()} ({run_dir})")
    return run_dir


def read_raw(path):
    """Binary or ASCII ngspice raw file of one real plot, as {name: array}."""
    try:
        data = Path(path).read_bytes()
    except OSError as exc:
        raise SweepError(f"{path}: {exc.strerror}") from exc
    marker_bin, marker_asc = b"Binary:\n", b"Values:\n"
    if marker_bin in data:
        head, body = data.split(marker_bin, 1)
        binary = True
    elif marker_asc in data:
        head, body = data.split(marker_asc, 1)
        binary = False
    else:
        raise SweepError(f"{path}: no data section")
    header = head.decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3:
                raise SweepError(f"{path}: bad variable line {line!r}")
            names.append(parts[1])
            continue
        in_vars = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_vars = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as exc:
        raise SweepError(f"{path}: header lacks counts") from exc
    if "complex" in fields.get("Flags", ""):
        raise SweepError(f"{path}: complex plot, a DC sweep was expected")
    if len(names) != count or points < 1:
        raise SweepError(f"{path}: {len(names)} names for {count} variables")

    if binary:
        if len(body) != 8 * count * points:
            raise SweepError(f"{path}: {len(body)} bytes for {count} x {points} values")
        values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        tokens = body.split()
        if len(tokens) != points * (count + 1):
            raise SweepError(f"{path}: {len(tokens)} tokens for {count} x {points} values")
        try:
            values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError as exc:
            raise SweepError(f"{path}: unreadable value") from exc
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{path}: non-finite values")
    return {_plain(name): values[:, k].copy() for k, name in enumerate(names)}


def _plain(name):
    """ngspice wraps device quantities as i(@...) or v(@...) by their unit."""
    name = name.lower()
    if name[:2] in ("i(", "v(") and name[2:3] == "@" and name.endswith(")"):
        return name[2:-1]
    return name


def extract(vectors, kinds, vgs=VGS, vds=VDS, vsb=VSB, lengths=LENGTHS, width=W_REF):
    """Reshape the raw vectors into arrays [L, VSB, VDS, VGS] per unit width,
    after checking that the swept grid is the one asked for."""
    shape = (len(vds), len(vgs))
    for node, axis, inner in (("v(g)", vgs, True), ("v(d)", vds, False)):
        if node not in vectors:
            raise SweepError(f"sweep output lacks {node}")
        got = vectors[node]
        if got.size != shape[0] * shape[1]:
            raise SweepError(f"{node}: {got.size} points for a {shape} grid")
        grid = got.reshape(shape)
        expect = np.broadcast_to(axis[None, :] if inner else axis[:, None], shape)
        if np.max(np.abs(grid - expect)) > 1e-6:
            raise SweepError(f"{node} does not follow the requested grid")

    tables = {}
    for kind in kinds:
        for param in kind.params:
            cube = np.empty((len(lengths), len(vsb)) + shape)
            index = 0
            for a in range(len(lengths)):
                for b in range(len(vsb)):
                    name = kind.vector(index, param).lower()
                    if name not in vectors:
                        raise SweepError(f"sweep output lacks {name}")
                    cube[a, b] = vectors[name].reshape(shape)
                    index += 1
            if param in MAGNITUDES:
                cube = np.abs(cube)
            if param in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cjd", "sid"):
                cube = cube / width
            tables[f"{kind.name}_{param}"] = cube
    return tables


# --------------------------------------------------------------------------
# Table build
# --------------------------------------------------------------------------

def kit_lib(section, res="typ"):
    return [f".lib cornerMOSlv.lib {section}"]


def build_table(name, section, temp, out_dir=LUT_DIR, run_root=RUN_DIR):
    run_dir = Path(run_root) / name
    raw = "sweep.raw"
    deck = sweep_deck([KIT_NMOS, KIT_PMOS], kit_lib(section), temp, raw)
    start = time.time()
    run_ngspice(deck, run_dir)
    tables = extract(read_raw(run_dir / raw), [KIT_NMOS, KIT_PMOS])
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(out_dir / f"{name}.npz", vgs=VGS, vds=VDS, vsb=VSB,
                        l=LENGTHS, temp=temp, section=section, **tables)
    return name, time.time() - start


# --------------------------------------------------------------------------
# Lookup
# --------------------------------------------------------------------------

class Table:
    """Interpolated lookup in one corner's tables. Voltages are magnitudes
    for both types, currents and capacitances are per um of width."""

    def __init__(self, path):
        path = Path(path)
        if not path.exists():
            raise SweepError(f"{path} missing, run sizing/lut.py first")
        with np.load(path) as data:
            self.data = {k: data[k] for k in data.files}
        self.name = path.stem
        self.temp = float(self.data["temp"])
        self.vgs, self.vds = self.data["vgs"], self.data["vds"]
        self.vsb, self.lengths = self.data["vsb"], self.data["l"]

    @staticmethod
    def _weights(axis, x):
        x = float(np.clip(x, axis[0], axis[-1]))
        k = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
        t = (x - axis[k]) / (axis[k + 1] - axis[k])
        return k, t

    def _plane(self, kind, param, length, vsb, vds):
        """Values along VGS at one length, VSB and VDS (linear in each)."""
        cube = self.data[f"{kind}_{param}"]
        a, ta = self._weights(self.lengths, length)
        b, tb = self._weights(self.vsb, vsb)
        c, tc = self._weights(self.vds, vds)
        out = 0.0
        for da, wa in ((0, 1 - ta), (1, ta)):
            for db, wb in ((0, 1 - tb), (1, tb)):
                for dc, wc in ((0, 1 - tc), (1, tc)):
                    w = wa * wb * wc
                    if w:
                        out = out + w * cube[a + da, b + db, c + dc]
        return out

    def value(self, kind, param, length, vgs, vds, vsb=0.0):
        return float(np.interp(vgs, self.vgs, self._plane(kind, param, length, vsb, vds)))

    def gm_id(self, kind, length, vgs, vds, vsb=0.0):
        return self.value(kind, "gm", length, vgs, vds, vsb) / \
            self.value(kind, "id", length, vgs, vds, vsb)

    def vgs_for_density(self, kind, density, length, vds, vsb=0.0):
        """VGS that carries the current density (A/um); id rises with VGS."""
        curve = self._plane(kind, "id", length, vsb, vds)
        if not curve[-1] > density > curve[0]:
            raise SweepError(f"{self.name}: {density:.3g} A/um outside the {kind} table")
        log_id = np.log(np.maximum(curve, 1e-30))
        return float(np.interp(np.log(density), log_id, self.vgs))

    def vgs_for_gm_id(self, kind, target, length, vds, vsb=0.0):
        """VGS at which gm/ID falls to the target, above its weak-inversion peak."""
        gm = self._plane(kind, "gm", length, vsb, vds)
        current = self._plane(kind, "id", length, vsb, vds)
        ratio = gm / np.maximum(current, 1e-30)
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not falling[0] >= target >= falling[-1]:
            raise SweepError(f"{self.name}: gm/ID {target} outside the {kind} table")
        return float(np.interp(target, falling[::-1], self.vgs[peak:][::-1]))


def load(corner, lut_dir=LUT_DIR):
    return Table(Path(lut_dir) / f"{table_for(corner)}.npz")


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="build gm/ID lookup tables")
    parser.add_argument("--jobs", type=int, default=7)
    parser.add_argument("--only", nargs="*", help="table names such as tt_27")
    args = parser.parse_args(argv)

    wanted = all_tables()
    if args.only:
        unknown = set(args.only) - set(wanted)
        if unknown:
            parser.error(f"unknown tables {sorted(unknown)}")
        wanted = {k: wanted[k] for k in args.only}
    jobs = max(1, min(args.jobs, 8))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_table, n, s, t) for n, (s, t) in wanted.items()]
        for future in futures:
            name, seconds = future.result()
            print(f"{name:10s} {seconds:6.1f} s  {LUT_DIR / (name + '.npz')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
