# ==============================================================================
# pd_branches.py   device currents of the macro in power-down
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
BLOCKS = ("bias", "clock_phases", "bootstrap_switch", "fvf_buffer", "track_hold_core", "ilium_track")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def devices(block, prefix):
    for line in (ROOT / "circuits" / f"{block}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in MOS:
            yield f"{prefix}.{words[0]}", model
        elif model in BLOCKS:
            yield from devices(model, f"{prefix}.{words[0]}")


def main(process="ff", temp=125, vdd=1.26, passives="bcs", shown=12):
    folder = ROOT / "build" / "pd_branches"
    folder.mkdir(parents=True, exist_ok=True)
    found = list(devices("ilium_track", "xdut"))
    models = f"{KIT}/libs.tech/ngspice/models"
    deck = [
        "pd_branches: macro in power-down, CLK static low",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *[f".include {ROOT}/circuits/{block}.spice" for block in BLOCKS],
        f".include {ROOT}/build/logic/wake_sequencer_cells.spice",
        f".temp {temp}",
        ".options method=gear reltol=1e-4",
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        "bref vdd iref i=20u*tanh(max(v(vdd,iref),0)/0.05)",
        "vpd pd 0 {vdd}",
        "vclk clk 0 0",
        "vinp inp 0 0.30",
        "vinn inn 0 0.30",
        "xdut vdd 0 inp inn outp outn clk pd iref 0 0 0 0 0 ready ilium_track",
        ".control",
        "tran 100p 100n",
        "let idd_end = i(vdd)[length(time) - 1]",
        "print idd_end",
        *[f"print @n.{name}.n{model}[ids]" for name, model in found],
        ".endc",
        ".end",
    ]
    (folder / "pd_branches.sp").write_text("\n".join(deck) + "\n")
    kit_init = f"set num_threads=1\nosdi {KIT}/libs.tech/ngspice/osdi/psp103.osdi\nosdi {KIT}/libs.tech/ngspice/osdi/r3_cmc.osdi\n"
    (folder / ".spiceinit").write_text(kit_init)
    done = subprocess.run(["ngspice", "-b", "pd_branches.sp"], cwd=folder, capture_output=True, text=True)
    total = re.search(r"^idd_end = (\S+)", done.stdout, re.M)
    currents = sorted(((abs(float(value)), name) for name, value in
                       re.findall(r"^@n\.(\S+)\.nsg13_lv_[np]mos\[ids\] = (\S+)", done.stdout, re.M)), reverse=True)
    if done.returncode or not total or len(currents) != len(found):
        sys.exit(f"pd_branches: ngspice failed or printed {len(currents)} of {len(found)} currents; see {folder}")

    print(f"supply current: {abs(float(total[1])) * 1e6:.3f} uA at {process}, {temp} C, {vdd} V")
    print(f"{'device':<36} {'current (nA)':>12}")
    for current, name in currents[:shown]:
        print(f"{name:<36} {current * 1e9:12.1f}")


if __name__ == "__main__":
    main()
