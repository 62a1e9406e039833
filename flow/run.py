import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from codawake import flowreport, spice  # noqa: E402

ROOT = spice.ROOT
WORK = ROOT / "build" / "flow"
DESIGN = "cal_fsm"
PLATFORM = "sky130hd"
LIBRARIES = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1

    # Every run starts from an empty work folder, so that no stale report is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    variables = [f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}", f"CAL_ROOT={ROOT}", "NUM_CORES=1"]
    log = WORK / "make.log"
    with open(log, "w") as stream:
        done = subprocess.run(["make", "-C", flow_home, *variables, "finish"], stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print(f"the flow stopped with exit code {done.returncode}; see {log}", file=sys.stderr)
        print("".join(log.read_text().splitlines(keepends=True)[-15:]), file=sys.stderr)
        return 1

    try:
        found = flowreport.figures(WORK / "logs" / PLATFORM / DESIGN / "base", LIBRARIES)
    except flowreport.ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
