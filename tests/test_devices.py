# Kit PCells through the device wrappers

from conftest import SIZES
from drylay import sizing


def test_every_sized_device_draws(run_klayout, kit_environment):
    result = run_klayout("tests/pcell_sizes.py", sizes=SIZES)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("pcell: ")]
    assert len(lines) == len(sizing.read(SIZES)) + 2
    assert any(line.startswith("pcell: RB rppd") for line in lines)
