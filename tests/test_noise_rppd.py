"""The kit's rppd resistor must make thermal noise in ngspice's .noise, or the noise estimates are void."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from orgel import corner

BOLTZMANN = 1.380649e-23

DECK = """* rppd thermal noise against 4kTR
.lib {models}/cornerRES.lib res_typ
.temp 27
Vin in 0 dc 0 ac 1
XRnoise in out 0 rppd w=0.5u l=4u
Cload out 0 1f
Vbias bias 0 dc 0.1
XRsense bias 0 0 rppd w=0.5u l=4u
.control
op
let resistance = 0.1 / abs(i(vbias))
echo "resistance = $&resistance"
noise v(out) vin dec 10 1e7 1e9
setplot previous
let density = onoise_spectrum[10] * onoise_spectrum[10]
echo "density = $&density"
.endc
.end
"""


def test_rppd_thermal_noise(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert (models / "cornerRES.lib").is_file(), f"no kit models under {models}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    (tmp_path / ".spiceinit").write_text(corner.spiceinit())
    (tmp_path / "run.sp").write_text(DECK.format(models=models))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    def value(name):
        found = re.findall(rf"^{name} = (\S+)", log, re.M)
        assert len(found) == 1, f"no {name} in the log:\n{log}"
        return float(found[0])

    resistance = value("resistance")
    density = value("density")
    expected = 4 * BOLTZMANN * (27 + 273.15) * resistance
    assert 100 < resistance < 1e5
    assert math.isclose(density, expected, rel_tol=0.1), (density, expected, resistance)
