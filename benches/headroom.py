"""Least VDS - Vdsat over the op-amp's devices at the operating point, found by their nets."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lomda import netlist  # noqa: E402

ROOT = Path.cwd()
LEVELS = [ROOT / "spice" / f"{name}.spice" for name in ("lomda_ota", "lomda_feedback", "lomda_window")]
PREFIX = "xota"
BENCH = """* normal mode, inputs at the common mode from 1 kohm sources
.include {root}/benches/normal_mode.inc
vin in_s 0 0.2
rsp in_s inp 1k
rsn in_s inn 1k

* The window's tail and threshold sinks carry current only in test mode, so the window is
* enabled here (its clock held low) while the feedback network stays in normal mode.
vwindow_en window_en 0 {{vdd}}
vwindow_enb window_enb 0 0

xota vdd 0 sump sumn outp outn outp outn vcmo iref tail_hi tail_lo th_hi th_lo lomda_ota
xfeedback 0 inp inn sump sumn outp outn vcmi ten tenb gen genb lomda_feedback
xwindow vdd 0 outp outn cmp_clk window_en window_enb tail_hi tail_lo th_hi th_lo hi lo lomda_window
cloadp outp 0 2p
cloadn outn 0 2p
"""


def deck(devices, levels):
    lines = [f"* headroom of {len(devices)} devices",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             *levels,
             f".param vdd={os.environ['SIGNOFF_VDD']}",
             BENCH.format(root=ROOT),
             ".control",
             "op"]
    for index, device in enumerate(devices):
        probe = device.probe(PREFIX)
        lines.append(f"let m{index} = 1000*(abs(@{probe}[vds]) - abs(@{probe}[vdss]))")
        lines.append(f"echo margin {index} $&m{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def margins(output, count):
    found = {int(index): float(value) for index, value in re.findall(r"^margin (\d+) (\S+)$", output, re.M)}
    if set(found) != set(range(count)):
        missing = sorted(set(range(count)) - set(found))
        raise RuntimeError(f"no margin for devices {missing[:5]}")
    return found


def main():
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist_path.read_text()
    levels = netlist.missing_levels(text, LEVELS)
    devices = netlist.signal_devices(netlist.devices("\n".join([text, *levels]), "lomda_ota"))
    if not devices:
        raise RuntimeError("lomda_ota has no MOS device")

    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "headroom.sp").write_text(deck(devices, levels))
    done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    (folder / "headroom.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed; see {folder / 'headroom.log'}")

    found = margins(done.stdout, len(devices))
    ranked = sorted(found, key=found.get)
    (folder / "least.txt").write_text("".join(
        f"{devices[index].path} d={devices[index].drain} g={devices[index].gate} "
        f"s={devices[index].source} {found[index]:.1f} mV\n" for index in ranked))
    worst = ranked[0]
    print(f"devices = {len(devices)}")
    print(f"margin_mv = {found[worst]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
