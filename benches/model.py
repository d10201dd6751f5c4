import json
import math
import os
import sys

import numpy as np

from kasplen import model, spice, tone

CORE_DECK = """Kasplen model bench, transistors
.include {header}
.include {netlist}
.include {root}/benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 vdd 0 kasplen
.param vpeak=1m
vs src 0 dc 0 ac 1 sin(0 {{vpeak}} 1e9)
rs src blk 50 temp=16.85
cblk blk probe 1n
vprobe probe rfin 0
cmix rfout 0 250f
rmix rfout 0 2k
.include {root}/benches/trim_search.inc
.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* the bench supply also feeds the 100 uA of the bias generator's own reference
op
let core_vin_dc = v(rfin)
let core_vout_dc = v(rfout)
let core_idd = -i(vdd) - 100u
echo "core_vin_dc = $&core_vin_dc"
echo "core_vout_dc = $&core_vout_dc"
echo "core_idd = $&core_idd"

* GAIN AND INPUT ADMITTANCE
* the decade sweep misses 1 GHz, where the gain is judged
{sweeps}
* NOISE
* 50 MHz steps, so 1 GHz and 5 GHz are points 18 and 98
noise v(rfout) vs lin 99 1e8 5e9 1
setplot previous
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let core_nf_1g = nf[18]
let core_nf_5g = nf[98]
echo "core_nf_1g_db = $&core_nf_1g"
echo "core_nf_5g_db = $&core_nf_5g"
setplot const

* LEVELS FOR THE CUBIC TERM
{levels}
.endc
.end
"""

SWEEP = """ac {sweep}
let h_re = real(v(rfout)/v(rfin))
let h_im = imag(v(rfout)/v(rfin))
let y_re = real(i(vprobe)/v(rfin))
let y_im = imag(i(vprobe)/v(rfin))
wrdata {file} h_re h_im y_re y_im
setplot const
"""
SWEEPS = {"model_ac.dat": "dec 20 1e8 5e9", "model_ac1g.dat": "lin 1 1e9 1e9"}

LEVEL = """alterparam vpeak = {vpeak}
reset
tran 2p 8n 0 2p
wrdata model_tone_{index}.dat v(rfin) v(rfout)
setplot const
"""

MODEL_DECK = """Kasplen model bench, fitted model
.include {header}
.model kasplen_fit kasplen {parameters}
vdd vdd 0 {{vdd}}
vs src mid dc 0 ac 1 sin(0 {vpeak} {tone1})
vs2 mid 0 sin(0 {vpeak} {tone2})
{fixture}ac lin 1 1e9 1e9
let model_gain_1g = db(v(rfout)/v(rfin))
echo "model_gain_1g_db = $&model_gain_1g"
setplot const
tran 5p {stop} 0 5p
wrdata model_tones.dat v(rfout)
.endc
.end
"""

# 1 GHz available power of each level (dBm), and the two tones at 2.4 GHz
LEVELS_DBM = (-25, -20, -15, -10)
TONES = (2.4e9, 2.41e9)
TONE_DBM = -20
SETTLE, WINDOW = 20e-9, 100e-9  # the window holds whole periods of every tone and product
OSDI = "build/models/kasplen.osdi"


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header, netlist, root = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd()
    osdi = os.path.join(root, OSDI)
    if not os.path.isfile(osdi):
        sys.exit(f"model: {OSDI} is missing; build it with 'make model'")

    # TRANSISTORS
    levels = "".join(LEVEL.format(vpeak=model.source_peak(level), index=n) for n, level in enumerate(LEVELS_DBM))
    stdout = spice.run("model_core", run_dir,
                       CORE_DECK.format(header=header, netlist=netlist, root=root, levels=levels,
                                        sweeps="".join(SWEEP.format(sweep=sweep, file=file)
                                                       for file, sweep in SWEEPS.items())))
    expected = ["trim_code", "core_vin_dc", "core_vout_dc", "core_idd", "core_nf_1g_db", "core_nf_5g_db"]
    expected += [f"trim_gain_{code}" for code in range(8)]
    core = spice.figures("model_core", run_dir, stdout, expected)

    # FIT
    try:
        sweep = np.hstack([model.read_table(os.path.join(run_dir, "model_ac.dat"), 5),
                           model.read_table(os.path.join(run_dir, "model_ac1g.dat"), 5, least=1)])
        frequency, h_re, h_im, y_re, y_im = sweep[:, np.argsort(sweep[0])]
        response, admittance = h_re + 1j * h_im, y_re + 1j * y_im
        gain, pole1, pole2 = model.fit_gain(frequency, response)
        rin, cin = model.fit_input(frequency, admittance)
        en, inoise = model.fit_noise([1e9, 5e9], [core["core_nf_1g_db"], core["core_nf_5g_db"]], rin, cin)
        amplitudes, gains = [], []
        for n in range(len(LEVELS_DBM)):
            names, data = tone.read_wrdata(os.path.join(run_dir, f"model_tone_{n}.dat"))
            vin = tone.fundamental(data[:, 0], data[:, names.index("v(rfin)")], 1e9, 4)
            vout = tone.fundamental(data[:, 0], data[:, names.index("v(rfout)")], 1e9, 4)
            amplitudes.append(abs(vin))
            gains.append(abs(vout) / abs(vin))
        k3, _ = model.fit_cubic(amplitudes, gains)
    except (OSError, ValueError) as error:
        sys.exit(f"model: fit failed: {error}")

    code = int(core["trim_code"])
    parameters = {
        "rin": rin, "cin": cin, "vin_dc": core["core_vin_dc"], "gain": gain, "pole1": pole1,
        "pole2": pole2, "k3": k3, "vout_dc": core["core_vout_dc"], "code": code, "fit_code": code,
        "en": en, "in": inoise, "idd": core["core_idd"],
    }
    parameters |= {f"code{n}_db": core[f"trim_gain_{n}"] - core[f"trim_gain_{code}"] for n in range(8)}
    with open(os.path.join(run_dir, "model_parameters.json"), "w") as f:
        json.dump(parameters, f, indent=1)
    card = " ".join(f"{name}={value:.9g}" if isinstance(value, float) else f"{name}={value}"
                    for name, value in parameters.items())
    with open(os.path.join(run_dir, "model_parameters.inc"), "w") as f:
        f.write(f".model kasplen_fit kasplen {card}\n")

    # MODEL
    stdout = spice.run("model_view", run_dir, MODEL_DECK.format(
        header=header, parameters=card, vpeak=model.source_peak(TONE_DBM), tone1=TONES[0], tone2=TONES[1],
        fixture=model.VIEW_FIXTURE.format(osdi=osdi), stop=SETTLE + WINDOW))
    view = spice.figures("model_view", run_dir, stdout, ["model_gain_1g_db"])
    try:
        names, data = tone.read_wrdata(os.path.join(run_dir, "model_tones.dat"))
        low, high = TONES
        fundamental, intermod = model.tones(data[:, 0], data[:, 1], [low, high, 2 * low - high, 2 * high - low],
                                            SETTLE)[0::2]
        iip3 = model.iip3_dbm(TONE_DBM, abs(fundamental), abs(intermod))
    except (OSError, ValueError) as error:
        sys.exit(f"model: two-tone run failed: {error}")
    band = (frequency >= 1e8) & (frequency <= 5e9)
    fitted = gain * model.two_poles(frequency[band], pole1, pole2)
    band_error = float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(response[band])))))
    core_gain_1g = 20 * math.log10(abs(response[np.isclose(frequency, 1e9, rtol=1e-9, atol=0)][0]))

    # FIGURES
    figures = {
        "trim_code": code,
        "fit_gain_db": 20 * math.log10(abs(gain)),
        "fit_pole1_ghz": pole1 / 1e9,
        "fit_pole2_ghz": pole2 / 1e9,
        "fit_rin_ohm": rin,
        "fit_cin_ff": cin * 1e15,
        "fit_en_nv": en * 1e9,
        "fit_in_pa": inoise * 1e12,
        "fit_k3": k3,
        "fit_band_error_db": band_error,
        "core_gain_1g_db": core_gain_1g,
        "model_gain_1g_db": view["model_gain_1g_db"],
        "gain_error_db": abs(view["model_gain_1g_db"] - core_gain_1g),
        "iip3_dbm": iip3,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"model: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
