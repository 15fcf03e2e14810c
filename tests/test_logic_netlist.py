# ============================================================================
# test_logic_netlist.py   register netlist conversion without a kit
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "logic" / "netlist_to_spice.py"


def convert(tmp_path, environment):
    netlist = tmp_path / "licwave_tar.json"
    netlist.write_text('{"modules": {}}')
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(tmp_path / "out.spice")],
                          env=environment, capture_output=True, text=True)


def test_conversion_stops_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = convert(tmp_path, environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_conversion_stops_on_a_kit_that_is_not_there(tmp_path):
    result = convert(tmp_path, dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
