#!/usr/bin/env python3
"""Build the gm/ID and delay tables that the circuits are sized from."""

import argparse
import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = MODELS.parent / ".spiceinit"
LIMITS = ROOT / "signoff/demod.limits.toml"

LENGTHS_UM = [0.13, 0.5, 1.0, 2.0, 5.0]
WIDTH_UM = 5.0
STARVE_NA = [25, 50, 100, 200, 400]
LOADS_FF = [5, 10, 20]


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header(corner):
    process = corner.get("process", "tt")
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".option method=gear reltol=1e-4",
    ])


def run(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(MODELS.parents[3]))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "rror" in result.stderr:
        sys.exit(f"tables: ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def parse_rows(text, tag):
    rows = []
    for line in text.splitlines():
        if line.startswith(tag + " "):
            rows.append([float(v) for v in line.split()[1:]])
    if not rows:
        sys.exit(f"tables: no '{tag}' rows in ngspice output")
    return rows


def gmid_table(corner, folder):
    vdd = corner["vdd"]
    lines = ["* gm/ID sweep", header(corner)]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xn{index} dn gn{index} 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u")
        lines.append(f"xp{index} dp gp{index} vsup vsup sg13_lv_pmos w={WIDTH_UM}u l={length}u")
        lines.append(f"vgn{index} gn{index} 0 0")
        lines.append(f"vgp{index} gp{index} 0 {vdd}")
    lines += [f"vdn dn 0 {vdd / 2}", f"vdp dp 0 {vdd / 2}", f"vsup vsup 0 {vdd}", ".control"]
    for step in range(1, 61):
        vgs = vdd * step / 60
        for index in range(len(LENGTHS_UM)):
            lines.append(f"alter vgn{index} dc = {vgs:.5f}")
            lines.append(f"alter vgp{index} dc = {vdd - vgs:.5f}")
        lines.append("op")
        for index, length in enumerate(LENGTHS_UM):
            for kind, name in (("n", f"n.xn{index}.nsg13_lv_nmos"), ("p", f"n.xp{index}.nsg13_lv_pmos")):
                lines.append(f"echo row{kind} {length} {vgs:.5f} $&@{name}[ids] $&@{name}[gm] "
                             f"$&@{name}[gds] $&@{name}[cgg]")
    lines += [".endc", ".end", ""]
    text = run("\n".join(lines), folder)
    table = []
    for kind in "np":
        for length, vgs, ids, gm, gds, cgg in parse_rows(text, "row" + kind):
            ids = abs(ids)
            if ids <= 0:
                continue
            table.append({
                "device": f"sg13_lv_{kind}mos", "l_um": length, "vgs": vgs,
                "id_per_w_ua_um": 1e6 * ids / WIDTH_UM, "gm_id": gm / ids,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "cgg_per_w_ff_um": 1e15 * cgg / WIDTH_UM,
            })
    return table


def delay_table(corner, folder):
    """Delay of a minimum inverter whose pull-down is starved by a mirrored current."""
    vdd = corner["vdd"]
    lines = ["* starved inverter delay", header(corner)]
    for index, current in enumerate(STARVE_NA):
        for jndex, load in enumerate(LOADS_FF):
            tag = f"{index}_{jndex}"
            lines += [
                f"ib{tag} vsup bias{tag} {current}n",
                f"xd{tag} bias{tag} bias{tag} 0 0 sg13_lv_nmos w=1u l=2u",
                f"xs{tag} tail{tag} bias{tag} 0 0 sg13_lv_nmos w=1u l=2u",
                f"xi{tag} out{tag} in tail{tag} 0 sg13_lv_nmos w=0.5u l=0.13u",
                f"xp{tag} out{tag} in vsup vsup sg13_lv_pmos w=0.5u l=0.13u",
                f"c{tag} out{tag} 0 {load}f",
            ]
    lines += [f"vsup vsup 0 {vdd}", "vin in 0 pulse(0 {vdd} 100n 1n 1n 2u 4u)".replace("{vdd}", str(vdd)),
              ".control", "tran 0.2n 1.5u"]
    for index in range(len(STARVE_NA)):
        for jndex in range(len(LOADS_FF)):
            tag = f"{index}_{jndex}"
            lines.append(f"meas tran d{tag} trig v(in) val={vdd / 2} rise=1 targ v(out{tag}) val={vdd / 2} fall=1")
            lines.append(f"echo rowd {STARVE_NA[index]} {LOADS_FF[jndex]} $&d{tag}")
    lines += [".endc", ".end", ""]
    text = run("\n".join(lines), folder)
    return [{"starve_na": i, "load_ff": c, "fall_delay_ns": 1e9 * d} for i, c, d in parse_rows(text, "rowd")]


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--corner", action="append", help="default: every corner of the limits")
    args = parser.parse_args()
    known = corners()
    for name in args.corner or list(known):
        folder = Path(args.out) / name
        folder.mkdir(parents=True, exist_ok=True)
        write(folder / "gmid.csv", gmid_table(known[name], folder))
        write(folder / "delay.csv", delay_table(known[name], folder))
        print(f"tables: {folder}")


if __name__ == "__main__":
    main()
