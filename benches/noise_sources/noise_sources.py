import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from sylrx import noise_sources
from sylrx.trim import check_netlist, signoff_environment

ROOT = Path(__file__).resolve().parents[2]
BAND_HZ = (1e3, 10e9)
SPOT_HZ = (45e6, 55e6)

DECK = """sylrx noise sources: every device's share of the noise at the decision
.include {header}
.include {netlist}
.include {root}/spice/rx_channel.spice
.include {root}/benches/photodiode.inc
.include {root}/benches/reference.inc
iref ref_in 0 dc 20u
xref ibias ref_in vdd reference
vdd vdd 0 {{vdd}}
xdut ina ibias dout sign m5 m4 m3 m2 m1 m0 half vdd 0 rx_channel
cdout dout 0 10f
iph vdd pd dc 15u ac 1
vsign sign 0 0
vm5 m5 0 0
vm4 m4 0 {{vdd}}
vm3 m3 0 {{vdd}}
vm2 m2 0 {{vdd}}
vm1 m1 0 {{vdd}}
vm0 m0 0 0
vhalf half 0 0
.control
ac lin 1 1e6 1e6
let zt = mag(v(xdut.bufp) - v(xdut.bufn))
print zt
noise v(xdut.bufp,xdut.bufn) iph dec 20 {band_start} {band_stop} 1
setplot noise2
print all > band.txt
noise v(xdut.bufp,xdut.bufn) iph lin 3 {spot_start} {spot_stop} 1
setplot noise4
print all > spot.txt
.endc
.end
"""


def main():
    environment = signoff_environment()
    folder = Path(environment["dir"])
    check_netlist(environment["netlist"])
    (folder / "sources.sp").write_text(DECK.format(
        header=environment["header"], netlist=environment["netlist"], root=ROOT,
        band_start=BAND_HZ[0], band_stop=BAND_HZ[1], spot_start=SPOT_HZ[0], spot_stop=SPOT_HZ[1]))
    for stale in ("band.txt", "spot.txt"):
        (folder / stale).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=1800, env=os.environ)
    log = done.stdout + done.stderr
    (folder / "sources.log").write_text(log)
    if done.returncode != 0 or "error" in log.lower():
        raise SystemExit(f"noise sources: ngspice failed\n{log[-2000:]}")

    transimpedance = noise_sources.single_value(log, "zt")
    core = noise_sources.core_devices(Path(environment["netlist"]).read_text())
    total, devices = noise_sources.parse_contributions((folder / "band.txt").read_text())
    sources = noise_sources.group(devices, core, transimpedance)
    spot_total, spot_devices = noise_sources.parse_contributions((folder / "spot.txt").read_text())
    width = SPOT_HZ[1] - SPOT_HZ[0]
    spot = {name: power / width for name, power in noise_sources.group(spot_devices, core, transimpedance).items()}

    (folder / "table.md").write_text(noise_sources.table(sources, total / transimpedance, spot) + "\n")
    print(f"decision_noise_ua = {total / transimpedance * 1e6:.4f}")
    print(f"white_pa_rthz = {spot_total / transimpedance / width ** 0.5 * 1e12:.3f}")
    for role in ("M3", "M5", "M_F", "MS sink", "R_D3"):
        share = sum(power for name, power in sources.items() if name.startswith(role + " ") or name == role)
        print(f"share_{role.split()[0].lower()}_pct = {100 * share / (total / transimpedance) ** 2:.2f}")


if __name__ == "__main__":
    main()
