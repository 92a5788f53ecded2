import os
import re
import subprocess

from icefall import post

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


def simulate(folder, title, header, body):
    """Run a deck of the run's corner header, netlist and body in folder, logging to run.log."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = f"{title}\n{header}\n.include {netlist}\n{body}"
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise post.PostError(f"{folder / 'run.log'}: ngspice failed")
