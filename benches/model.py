import json
import math
import os
import sys

import numpy as np

from kasplen import iip2, model, spice, tone

CORE_DECK = """Kasplen model bench, transistors
.include {header}
.include {netlist}
.include {root}/benches/fixture.inc
{reference}
vmeter vdd vdd_macro 0
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd_macro 0 kasplen
.param vpeak=0 tone1=1e9 tone2=1.05e9 ramp_peak=0
vs src mid dc 0 ac 1 sin(0 {{vpeak}} {{tone1}})
vs2 mid ramped sin(0 {{vpeak}} {{tone2}})
btones ramped 0 v = {{ramp_peak}}*{ramp}
rs src blk 50
cblk blk probe 1n
vprobe probe rfin 0
cmix rfout 0 250f
rmix rfout 0 2k
.include {root}/benches/trim_search.inc
.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let core_vin_dc = v(rfin)
let core_vout_dc = v(rfout)
let core_idd = i(vmeter)
echo "core_vin_dc = $&core_vin_dc"
echo "core_vout_dc = $&core_vout_dc"
echo "core_idd = $&core_idd"

* GAIN AND INPUT ADMITTANCE
* the decade sweep misses 1 GHz, where the gain is judged
{sweeps}
{noise}
* TWO TONES
{two_tones}{second_order}
* CODES AT THE CORNER
{codes}
* POWER-DOWN
* the supply current after 10 us in power-down, at the trimmed code and with no input
alterparam code = $trim_best
alterparam vpeak = 0
alterparam pd_up = 0.1u
reset
tran 2n 10.1u 0 4n
meas tran core_ipd avg i(vmeter) from=9.1u to=10.1u
echo "core_ipd = $&core_ipd"
.endc
.end
"""

# The noise figure of the transistors and of the view, each with its source resistor rs
NOISE = """* NOISE
* 50 MHz steps, so 1 GHz and 5 GHz are points 18 and 98
noise v(rfout) vs lin 99 1e8 5e9 1
setplot previous
* The source resistor's own share is taken out and 50 ohm at 290 K put in, because ngspice 45
* puts a resistor with an instance temp=T at T + 300.15 K.
let added = inoise_spectrum^2*(1 - onoise_rs^2/onoise_spectrum^2)
let nf = 10*log10(1 + added/(4*1.380649e-23*290*50))
let {side}_nf_1g = nf[18]
let {side}_nf_5g = nf[98]
echo "{side}_nf_1g_db = $&{side}_nf_1g"
echo "{side}_nf_5g_db = $&{side}_nf_5g"
setplot const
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

TWO_TONE = """alterparam vpeak = {vpeak}
alterparam tone1 = {tone1}
alterparam tone2 = {tone2}
reset
tran {step} {stop} 0 {step}
wrdata model_two_tone_{name}.dat v(rfin) v(rfout)
setplot const
"""

# The tones of the second-order run rise over 5 ns, as in the IIP2 bench, so that the DC block's
# start-up transient stays out of the difference product. ramp_peak goes back to 0 before the
# power-down run.
TONE_RAMP = "min(time/5e-9, 1)*(sin(2*pi*{tone1}*time) + sin(2*pi*{tone2}*time))"
SECOND_ORDER_RUN = """alterparam vpeak = 0
alterparam ramp_peak = {vpeak}
alterparam tone1 = {tone1}
alterparam tone2 = {tone2}
reset
tran {step} {stop} 0 {step}
wrdata model_two_tone_iip2.dat v(rfin) v(rfout)
setplot const
alterparam ramp_peak = 0
"""

CODE = """alterparam code = {code}
reset
ac lin 1 1e9 1e9
let core_code = db(v(rfout)/v(rfin))
echo "core_gain_code{code}_db = $&core_code"
setplot const
"""

MODEL_DECK = """Kasplen model bench, fitted model
.include {header}
.model kasplen_fit kasplen {parameters}
{code_models}
vdd vdd 0 {{vdd}}
vs src mid dc 0 ac 1 sin(0 {vpeak} {tone1})
vs2 mid 0 sin(0 {vpeak} {tone2})
{code_instances}{fixture}ac lin 1 1e9 1e9
let model_gain_1g = db(v(rfout)/v(rfin))
echo "model_gain_1g_db = $&model_gain_1g"
{code_gains}
setplot const
{noise}
tran {step} {stop} 0 {step}
wrdata model_two_tone.dat v(rfin) v(rfout)
setplot const

* POWER-DOWN
* every view in the deck is turned off, and the supply current is shared out among them
alter vpd dc = {vdd}
{code_pd}op
let model_pd_supply = -i(vdd)/{views}
echo "model_ipd = $&model_pd_supply"
ac lin 1 1e9 1e9
let model_pd_gain = db(v(rfout)/v(rfin))
echo "model_pd_gain_db = $&model_pd_gain"
setplot const
* the view's own noise at RFIN against the source resistor's, one point, so one plot
noise v(rfin) vs lin 1 1e9 1e9 1
let model_pd_noise = onoise_nkasplen/onoise_rs
echo "model_pd_noise_ratio = $&model_pd_noise"
.endc
.end
"""

CODE_GAIN = """let model_code = db(v(rfout_code{code})/v(rfin_code{code}))
echo "model_gain_code{code}_db = $&model_code"
"""

SECOND_ORDER_DECK = """Kasplen model bench, fitted model, second order
.include {header}
.model kasplen_fit kasplen {parameters}
vdd vdd 0 {{vdd}}
vs src mid dc 0
btones mid 0 v = {vpeak}*{ramp}
{fixture}tran {step} {stop} 0 {step}
wrdata model_view_iip2.dat v(rfin) v(rfout)
.endc
.end
"""

# The third-order terms are fitted from two-tone runs at 1 and 4 GHz, and the view is then
# judged on its own at 2.4 GHz against a third transistor run, which the fit never sees.
SPACING = 50e6
FIT_TONES = {"1g": 1e9, "4g": 4e9}
CHECK_TONE = 2.4e9
TONE_DBM = -30
SETTLE, WINDOW = 10e-9, 20e-9  # the window holds one period of the 50 MHz spacing
# Each two-tone run is stepped at 1/125 of the period of its lower tone, which is 2 ps at 4 GHz, so
# the 1 GHz run takes a quarter of the points that one 2 ps step for all runs gave it.
PERIOD_POINTS = 125
# The second-order terms come from the products of the same 1 and 4 GHz runs. The view is judged
# against a transistor two-tone at 2.0 and 2.1 GHz, read over the last 10 ns, one period of the
# spacing, as the IIP2 bench reads it.
SECOND_ORDER_TONES = (2.0e9, 2.1e9)
SECOND_ORDER_STOP = 15e-9
CODES = (0, 7)
OSDI = "build/models/kasplen.osdi"


def step(tone1):
    return f"{1 / (tone1 * PERIOD_POINTS):.4g}"


def model_card(parameters):
    return " ".join(f"{name}={value:.9g}" if isinstance(value, float) else f"{name}={value}"
                    for name, value in parameters.items())


def two_tone(path, tone1, start=SETTLE):
    """Complex amplitudes at the input and output of a two-tone file, with their frequencies."""
    frequencies = [tone1, tone1 + SPACING, tone1 - SPACING, tone1 + 2 * SPACING]
    names, data = tone.read_wrdata(path)
    columns = [names.index("v(rfin)"), names.index("v(rfout)")]
    vin, vout = (model.tones(data[:, 0], data[:, column], frequencies, start) for column in columns)
    return vin, vout, frequencies


def second_order_run(path, tone1, tone2):
    """Input amplitudes at the tones and output amplitudes at their difference and sum, over the
    last period of the spacing."""
    names, data = tone.read_wrdata(path)
    vin, vout = (iip2.second_order(data[:, 0], tone.column(names, data, column, path), tone1, tone2, 1)
                 for column in ("v(rfin)", "v(rfout)"))
    return vin[:2], vout


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header, netlist, root = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd()
    osdi = os.path.join(root, OSDI)
    if not os.path.isfile(osdi):
        sys.exit(f"model: {OSDI} is missing; build it with 'make model'")

    # TRANSISTORS
    runs = dict(FIT_TONES, check=CHECK_TONE)
    two_tones = "".join(TWO_TONE.format(vpeak=model.source_peak(TONE_DBM), tone1=tone1, tone2=tone1 + SPACING,
                                        step=step(tone1), stop=SETTLE + WINDOW, name=name)
                        for name, tone1 in runs.items())
    low_tone, high_tone = SECOND_ORDER_TONES
    iip2_run = SECOND_ORDER_RUN.format(vpeak=model.source_peak(TONE_DBM), tone1=low_tone, tone2=high_tone,
                                       step=step(low_tone), stop=SECOND_ORDER_STOP)
    stdout = spice.run("model_core", run_dir, CORE_DECK.format(
        header=header, netlist=netlist, root=root, reference=spice.reference_line(), two_tones=two_tones,
        noise=NOISE.format(side="core"),
        second_order=iip2_run, ramp=TONE_RAMP.format(tone1="{tone1}", tone2="{tone2}"),
        codes="".join(CODE.format(code=code) for code in CODES),
        sweeps="".join(SWEEP.format(sweep=sweep, file=file) for file, sweep in SWEEPS.items())))
    expected = ["trim_code", "core_vin_dc", "core_vout_dc", "core_idd", "core_ipd", "core_nf_1g_db", "core_nf_5g_db"]
    expected += [f"trim_gain_{code}" for code in range(8)] + [f"core_gain_code{code}_db" for code in CODES]
    core = spice.figures("model_core", run_dir, stdout, expected)

    # FIT
    # The gain and poles come from the decade sweep alone, and 1 GHz, where they are judged, is
    # left out of it.
    try:
        frequency, h_re, h_im, y_re, y_im = model.read_table(os.path.join(run_dir, "model_ac.dat"), 5)
        response, admittance = h_re + 1j * h_im, y_re + 1j * y_im
        gain, pole1, pole2 = model.fit_gain(frequency, response, leave_out=1e9)
        rin, cin = model.fit_input(frequency, admittance)
        en, inoise = model.fit_noise([1e9, 5e9], [core["core_nf_1g_db"], core["core_nf_5g_db"]], rin, cin)
        points = []
        for name, tone1 in FIT_TONES.items():
            points += model.products(*two_tone(os.path.join(run_dir, f"model_two_tone_{name}.dat"), tone1))
        k3, k3d, pole3 = model.fit_third_order([f for f, _ in points], [k for _, k in points])
        squares = []
        for name, tone1 in FIT_TONES.items():
            vin, vout = second_order_run(os.path.join(run_dir, f"model_two_tone_{name}.dat"), tone1, tone1 + SPACING)
            linear = gain * model.two_poles([SPACING, 2 * tone1 + SPACING], pole1, pole2)
            squares.append(model.second_order_coefficients(vin, vout[2:], linear))
        fit_tones = list(FIT_TONES.values())
        k2, k2d, square_pole, lag_pole = model.fit_second_order(
            fit_tones, [f + SPACING for f in fit_tones], [low for low, _ in squares], [high for _, high in squares])
        _, core_square = second_order_run(os.path.join(run_dir, "model_two_tone_iip2.dat"), *SECOND_ORDER_TONES)
        iip2_core = [iip2.iip2_dbm(TONE_DBM, core_square[:2], product) for product in core_square[2:]]
        _, check_out, _ = two_tone(os.path.join(run_dir, "model_two_tone_check.dat"), CHECK_TONE)
        iip3_core = model.two_tone_iip3_dbm(TONE_DBM, check_out)
        one_ghz = model.read_table(os.path.join(run_dir, "model_ac1g.dat"), 5, least=1)
    except (OSError, ValueError) as error:
        sys.exit(f"model: fit failed: {error}")

    code = int(core["trim_code"])
    parameters = {
        "rin": rin, "cin": cin, "vin_dc": core["core_vin_dc"], "gain": gain, "pole1": pole1,
        "pole2": pole2, "k3": k3, "k3d": k3d, "pole3": pole3, "k2": k2, "k2d": k2d,
        "square_pole": square_pole, "lag_pole": lag_pole,
        "vout_dc": core["core_vout_dc"], "code": code,
        "fit_code": code, "en": en, "in": inoise, "idd": core["core_idd"], "ipd": core["core_ipd"],
    }
    parameters |= {f"code{n}_db": core[f"trim_gain_{n}"] - core[f"trim_gain_{code}"] for n in range(8)}
    with open(os.path.join(run_dir, "model_parameters.json"), "w") as f:
        json.dump(parameters, f, indent=1)
    card = model_card(parameters)
    with open(os.path.join(run_dir, "model_parameters.inc"), "w") as f:
        f.write(f".model kasplen_fit kasplen {card}\n")

    # MODEL
    code_card = {n: model_card(parameters | {"code": n}) for n in CODES}
    stdout = spice.run("model_view", run_dir, MODEL_DECK.format(
        header=header, parameters=card, noise=NOISE.format(side="model"),
        code_models="\n".join(f".model kasplen_fit_code{n} kasplen {code_card[n]}" for n in CODES),
        code_instances="".join(f"vs_code{n} src_code{n} 0 dc 0 ac 1\n"
                               + model.VIEW_INSTANCE.format(suffix=f"_code{n}", model=f"kasplen_fit_code{n}")
                               for n in CODES),
        code_gains="".join(CODE_GAIN.format(code=n) for n in CODES),
        vpeak=model.source_peak(TONE_DBM), tone1=CHECK_TONE, tone2=CHECK_TONE + SPACING,
        fixture=model.VIEW_FIXTURE.format(osdi=osdi), step=step(CHECK_TONE), stop=SETTLE + WINDOW,
        vdd=os.environ["SIGNOFF_VDD"], views=1 + len(CODES),
        code_pd="".join(f"alter vpd_code{n} dc = {os.environ['SIGNOFF_VDD']}\n" for n in CODES)))
    view = spice.figures("model_view", run_dir, stdout, ["model_gain_1g_db", "model_ipd", "model_pd_gain_db",
                                                         "model_pd_noise_ratio", "model_nf_1g_db", "model_nf_5g_db"]
                         + [f"model_gain_code{n}_db" for n in CODES])
    if view["model_pd_gain_db"] > -60 or abs(view["model_ipd"] - core["core_ipd"]) > 0.01 * core["core_ipd"] + 1e-12:
        sys.exit(f"model: the view in power-down passes {view['model_pd_gain_db']:.1f} dB and draws "
                 f"{view['model_ipd']:.4g} A against the transistors' {core['core_ipd']:.4g} A")
    # In power-down the view's noise sources are off, so its noise voltage at RFIN is nil beside
    # the source resistor's.
    if not 0 <= view["model_pd_noise_ratio"] < 1e-3:
        sys.exit(f"model: the view in power-down puts {view['model_pd_noise_ratio']:.3g} times the source "
                 f"resistor's noise voltage on RFIN")
    spice.run("model_view_iip2", run_dir, SECOND_ORDER_DECK.format(
        header=header, parameters=card, vpeak=model.source_peak(TONE_DBM),
        ramp=TONE_RAMP.format(tone1=low_tone, tone2=high_tone), fixture=model.VIEW_FIXTURE.format(osdi=osdi),
        step=step(low_tone), stop=SECOND_ORDER_STOP))
    try:
        _, view_out, _ = two_tone(os.path.join(run_dir, "model_two_tone.dat"), CHECK_TONE)
        iip3 = model.two_tone_iip3_dbm(TONE_DBM, view_out)
        _, view_square = second_order_run(os.path.join(run_dir, "model_view_iip2.dat"), *SECOND_ORDER_TONES)
        iip2_view = [iip2.iip2_dbm(TONE_DBM, view_square[:2], product) for product in view_square[2:]]
    except (OSError, ValueError) as error:
        sys.exit(f"model: two-tone run of the view failed: {error}")
    band = (frequency >= 1e8) & (frequency <= 5e9)
    fitted = gain * model.two_poles(frequency[band], pole1, pole2)
    band_error = float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(response[band])))))
    core_gain_1g = 20 * math.log10(abs(complex(one_ghz[1][0], one_ghz[2][0])))
    noise_errors = [abs(view[f"model_nf_{f}_db"] - core[f"core_nf_{f}_db"]) for f in ("1g", "5g")]
    code_errors = {n: abs(view[f"model_gain_code{n}_db"] - core[f"core_gain_code{n}_db"]) for n in CODES}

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
        "fit_k3d": k3d,
        "fit_pole3_ghz": pole3 / 1e9,
        "fit_k2": k2,
        "fit_k2d": k2d,
        "fit_square_pole_ghz": square_pole / 1e9,
        "fit_lag_pole_ghz": lag_pole / 1e9,
        "fit_band_error_db": band_error,
        "core_gain_1g_db": core_gain_1g,
        "model_gain_1g_db": view["model_gain_1g_db"],
        "gain_error_db": abs(view["model_gain_1g_db"] - core_gain_1g),
    }
    for n in CODES:
        figures |= {f"core_gain_code{n}_db": core[f"core_gain_code{n}_db"],
                    f"model_gain_code{n}_db": view[f"model_gain_code{n}_db"]}
    figures |= {
        "code_error_db": max(code_errors.values()),
        "iip3_core_dbm": iip3_core,
        "iip3_dbm": iip3,
        "iip3_error_db": abs(iip3 - iip3_core),
        "iip2_core_dbm": min(iip2_core),
        "iip2_dbm": min(iip2_view),
        "iip2_error_db": abs(min(iip2_view) - min(iip2_core)),
        "core_nf_1g_db": core["core_nf_1g_db"],
        "model_nf_1g_db": view["model_nf_1g_db"],
        "core_nf_5g_db": core["core_nf_5g_db"],
        "model_nf_5g_db": view["model_nf_5g_db"],
        "noise_error_db": max(noise_errors),
        "core_pd_current_ua": core["core_ipd"] * 1e6,
        "model_pd_current_ua": view["model_ipd"] * 1e6,
        "model_pd_gain_db": view["model_pd_gain_db"],
    }
    # Each product of the second-order run is printed without an equals sign, so that only the
    # worse one is a figure.
    for product, core_value, view_value in zip(("low", "high"), iip2_core, iip2_view):
        print(f"iip2_core_{product}_dbm {core_value:.6g}")
        print(f"iip2_{product}_dbm {view_value:.6g}")
        print(f"iip2_{product}_error_db {abs(view_value - core_value):.6g}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"model: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
