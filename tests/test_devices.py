# Kit PCells through the device wrappers

import os
import shutil
import subprocess

from conftest import ROOT, SIZES


def test_every_sized_device_draws(kit_environment):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    environment = dict(os.environ, KLAYOUT_PYTHONPATH=str(ROOT),
                       KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout"))
    result = subprocess.run([klayout, "-zz", "-r", "tests/pcell_sizes.py", "-rd", f"sizes={SIZES}"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("pcell: ")]
    assert len(lines) == 12
    assert any(line.startswith("pcell: RB rppd") for line in lines)
