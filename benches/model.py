# Model bench
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elltune import measure, model  # noqa: E402
from elltune.spicedata import read_wrdata  # noqa: E402

TARGET = 5e6
LOW_FREQUENCY = 10e3
FILTER_SWEEP = "ac dec 100 1e6 3e7"
X_STEP = 20e-9
DEAD_BIAS_UA = 0.05
LOW = 0
AT_F0 = -1
BLOCKS = ("ptat_bias", "tune_dac", "vcm_ref")
TRIAL_COPY_LAG = 10e-9
COPY_LAG_TRIES = 3

# 20 mVpp at 5 MHz from t = 0, as the thd bench takes it: 2 ns steps in the last 20 periods only
TONE = "Vsig src cm dc 0 ac 1 sin(0 10m 5meg 0)"
TICK = "Vtick tick 0 pwl(0 0 4u 0 4.001u 1m 4.002u 0 r=4u)\nRtick tick 0 1k"
TRAN = "tran 2n 8u 4u 20n"

# Each drive of the conveyor, and the vectors that its AC run writes
DRIVES = {
    "x": ("Ix", "v(x) i(vz)"),
    "y": ("Vy", "v(x) v(y)"),
    "z": ("Vz", "v(z) v(w) i(vz)"),
    "w": ("Iw", "v(w)"),
}
OP_VALUES = {"ib": "i(vib)", "ia": "i(via)", "supply": "i(vsupply)", "vx": "v(x)", "vy": "v(y)", "vz": "v(z)",
             "vw": "v(w)"}


def fail(message):
    print(f"model: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def say(message):
    print(f"model: {message}", flush=True)


def emit(name, value):
    if not math.isfinite(value):
        fail(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set; run the bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            fail(f"{name} names {os.environ[name]}, which does not exist")
    return {name: os.environ[name] for name in names}


def simulate(folder, name, deck):
    """Run one deck in the run folder and return its log, failing on any ngspice error."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        fail("ngspice is not on PATH")
    text = log.read_text(errors="replace")

    # Refuse an error, a refused search step or a transient operating point
    if result.returncode != 0:
        fail(f"{name}: ngspice exited with status {result.returncode}; see {log}")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        fail(f"{name}: {errors[0]} (see {log})")
    refused = re.search(r"^search: refused code (\d+)", text, re.MULTILINE)
    if refused:
        fail(f"{name}: the code search refused code {refused.group(1)}, whose operating point has no live bias")
    # The transient fallback runs without a supply ramp and can leave the self-biased blocks dead.
    if "Transient op started" in text:
        fail(f"{name}: an operating point fell back to ngspice's transient op, so it is no DC result; see {log}")
    return text


def logged(text, name, source):
    """The one number that a deck echoed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{source} printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{source} printed {name} = {found[0]}, which is no number")


def data(folder, name):
    try:
        return read_wrdata(folder / name)
    except ValueError as error:
        fail(str(error))


def column(vectors, name, source):
    if name not in vectors:
        fail(f"{source} holds no {name}")
    return vectors[name]


def includes(env, *paths):
    lines = [f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in paths]
    return "\n".join(lines)


def block_paths():
    return [ROOT / "spice" / f"{block}.spice" for block in BLOCKS]


# Filter runs

def bias_check(name):
    return (f"let ib_ua = 1e6*@n.xdut.xdac.xcasc2.nsg13_hv_nmos[ids]\n"
            f"echo \"bias_{name}_ua = $&ib_ua\"")


def filter_control(label, codes, tran_code):
    """AC runs at each code, then the tone at tran_code; codes may hold the search's result."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save v(out) v(cm)"]
    for name, code in codes:
        lines += [f"alterparam code = {code}", "reset", FILTER_SWEEP, bias_check(name),
                  f"wrdata {label}_{name}.txt v(out) v(cm)"]
        if name == tran_code:
            lines += [TRAN, f"wrdata {label}_tran.txt v(out) v(cm)"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def filter_figures(folder, label, log, names):
    figures = {}
    for name in names:
        bias = logged(log, f"bias_{name}_ua", f"the {label} filter run")
        if not bias > DEAD_BIAS_UA:
            fail(f"the {label} filter has no live bias at {name} ({bias:.4g} uA)")
        response = data(folder, f"{label}_{name}.txt")
        out = column(response, "v(out)", label) - column(response, "v(cm)", label)
        try:
            figures[name] = measure.bandpass_peak(column(response, "frequency", label), out)
        except ValueError as error:
            fail(f"the {label} filter at {name}: {error}")
        say(f"{label} filter at {name}: f0 {figures[name].f0 / 1e6:.4f} MHz, Q {figures[name].q:.4f}, "
            f"peak gain {figures[name].gain_db:.3f} dB")
    return figures


def harmonics(folder, label):
    record = data(folder, f"{label}_tran.txt")
    out = column(record, "v(out)", label) - column(record, "v(cm)", label)
    try:
        return (measure.harmonic_db(record["time"], out, TARGET, 2),
                measure.harmonic_db(record["time"], out, TARGET, 3))
    except (KeyError, ValueError) as error:
        fail(f"the {label} filter's tone record: {error}")


def transistor_filter(env, folder):
    """Find the nominal code, then take the transistor filter at codes 0, nominal and 15."""
    deck = "\n".join([
        "* Model bench: transistor filter",
        includes(env, env["SIGNOFF_NETLIST"], *block_paths(), ROOT / "spice" / "elltune.spice",
                 ROOT / "benches" / "fixture.inc"),
        "Vdd vdd 0 dc {vdd}", TONE, TICK,
        f".include {ROOT / 'benches' / 'nearest.inc'}",
        filter_control("transistor", [("code0", 0), ("nominal", "$&const.best"), ("code15", 15)], "nominal"),
    ])
    say("searching the code nearest 5 MHz on the transistor filter")
    log = simulate(folder, "transistor_filter", deck)
    nominal = int(logged(log, "code", "the code search"))
    for line in re.findall(r"^search: .*$", log, re.MULTILINE):
        say(line)
    return nominal, filter_figures(folder, "transistor", log, ("code0", "nominal", "code15"))


def fixture_for(subcircuit):
    """The bench fixture with its device under test made of subcircuit."""
    path = ROOT / "benches" / "fixture.inc"
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"{path} cannot be read ({error})")
    pattern = re.compile(r"^(XDUT\s.*\s)elltune\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        fail(f"{path} holds no single XDUT line of subcircuit elltune")
    return pattern.sub(lambda match: match.group(1) + subcircuit, text)


def model_filter(env, folder, codes, osdi, params, label):
    """The model filter at each of codes, with the tone at the nominal code."""
    # Write the model filter and its fixture from the transistor ones
    netlist = folder / "model_filter.spice"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_filter.py"), str(netlist)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        fail(f"benches/model_filter.py failed: {(result.stderr or result.stdout).strip()}")
    fixture = folder / "model_fixture.inc"
    fixture.write_text(fixture_for("elltune_model"))

    # Load the compiled model before the deck is read
    deck = "\n".join([
        f"* Model bench: {label} filter",
        includes(env, *block_paths(), ROOT / "model" / "cccfa_model.spice", params, netlist, fixture),
        "Vdd vdd 0 dc {vdd}", TONE, TICK,
        f".control\npre_osdi {osdi}\n.endc",
        filter_control(label, list(codes.items()), "nominal"),
    ])
    say(f"running the {label} filter")
    log = simulate(folder, f"{label}_filter", deck)
    return filter_figures(folder, label, log, tuple(codes))


def compile_model(folder):
    source = ROOT / "model" / "cccfa.va"
    osdi = folder / "cccfa_va.osdi"
    if not source.is_file():
        fail(f"{source} does not exist")
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    except FileNotFoundError:
        fail("openvaf is not on PATH")
    if result.returncode != 0 or not osdi.is_file():
        fail(f"openvaf could not compile {source}: {(result.stderr or result.stdout).strip()}")
    return osdi


# Conveyor runs

def conveyor_deck(env, title, device, code, frequency):
    """One conveyor in the place of CFA2 with its bias blocks, each port held or driven by its own source."""
    lines = [
        f"* Model bench: {title}",
        includes(env, *block_paths(), *device["includes"]),
        "Vdd vdd 0 dc {vdd}",
        f".param code={code}",
        f".include {ROOT / 'benches' / 'code_pins.inc'}",
        "XBIAS vdd 0 iref ia1 ia2 ivcm ptat_bias",
        "XDAC vdd 0 iref d0 d1 d2 d3 ib1 ib2 tune_dac",
        "XVCM vdd 0 ivcm vcm vcm_ref",
        "Vib1 vdd ib1 dc 0",
        "Via1 vdd ia1 dc 0",
        "Vsupply vdd vddc dc 0",
        "Vib ibp ib2 dc 0",
        "Via iap ia2 dc 0",
        f"XCFA vddc 0 y x z w ibp iap {device['subcircuit']}",
        "Ecm cm 0 vcm 0 1",
        "Vy y cm dc 0 ac 0",
        "Vz z cm dc 0 ac 0",
        "Ix 0 x dc 0 ac 0",
        "Iw 0 w dc 0 ac 0",
        device.get("preload", ""),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    for name, vector in OP_VALUES.items():
        lines += [f"let op_{name} = {vector}", f"echo \"op_{name} = $&op_{name}\""]
    lines += [f"dc Ix {-X_STEP} {X_STEP} {2 * X_STEP}", "wrdata rx.txt v(x)"]
    for drive, (source, vectors) in DRIVES.items():
        lines += [f"alter @{source}[acmag] = 1", f"ac lin 3 {LOW_FREQUENCY} {frequency}",
                  f"wrdata {drive}.txt {vectors}", f"alter @{source}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def run_conveyor(env, folder, title, device, code, frequency):
    """Run one conveyor deck in its own folder and return its op values and responses."""
    place = folder / title.replace(" ", "_")
    place.mkdir(exist_ok=True)
    log = simulate(place, "conveyor", conveyor_deck(env, title, device, code, frequency))
    op = {name: logged(log, f"op_{name}", title) for name in OP_VALUES}
    if not 1e6 * op["ib"] > DEAD_BIAS_UA:
        fail(f"{title} has no live bias ({1e6 * op['ib']:.4g} uA)")
    sweep = data(place, "rx.txt")
    responses = {drive: data(place, f"{drive}.txt") for drive in DRIVES}
    for drive, vectors in responses.items():
        if column(vectors, "frequency", f"{title}, {drive} drive").size != 3:
            fail(f"{title}: the {drive} drive wrote {vectors['frequency'].size} points, not 3")
    return op, sweep, responses


def at(vectors, name, index, source):
    return complex(column(vectors, name, source)[index])


def conveyor_figures(op, sweep, responses, frequency, temp_c, title):
    """Port figures of one conveyor from its op values, its x sweep and its four drives."""
    x, y, z, w = (responses[drive] for drive in DRIVES)
    try:
        rx = model.line_fit(column(sweep, "i-sweep", title), column(sweep, "v(x)", title))[1]
        c_x = model.node_capacitance(model.admittance(1, at(x, "v(x)", AT_F0, title)), frequency)

        # Take alpha at the pins, then against the x core current, which takes an inductive x port's phase too
        # The z current flows into the pin, out of Vz.
        alpha = (-at(x, "i(vz)", LOW, title)).real
        i_z = -at(x, "i(vz)", AT_F0, title)
        phase_deg, tau = model.lag(i_z, frequency)
        core = model.core_ratio(i_z, 1, at(x, "v(x)", AT_F0, title), c_x, frequency)
        core_phase_deg, core_tau = model.lag(core, frequency)

        # Take the gains and the z and w ports
        beta = (at(y, "v(x)", LOW, title) / at(y, "v(y)", LOW, title)).real
        beta_high = at(y, "v(x)", AT_F0, title) / at(y, "v(y)", AT_F0, title)
        beta_phase_deg = math.degrees(math.atan2(beta_high.imag, beta_high.real))
        y_tau = model.follower_lag(beta_high, frequency)
        gamma = (at(z, "v(w)", LOW, title) / at(z, "v(z)", LOW, title)).real
        y_z_low = model.admittance(-at(z, "i(vz)", LOW, title), at(z, "v(z)", LOW, title))
        y_z_high = model.admittance(-at(z, "i(vz)", AT_F0, title), at(z, "v(z)", AT_F0, title))
        y_w_low = model.admittance(1, at(w, "v(w)", LOW, title))
        y_w_high = model.admittance(1, at(w, "v(w)", AT_F0, title))
        return {
            "ib": op["ib"], "ia": op["ia"], "rx": rx, "rx_error_pct": model.rx_error_pct(rx, op["ib"], temp_c),
            "alpha": alpha, "alpha_phase_deg": phase_deg, "tau": tau, "core_phase_deg": core_phase_deg,
            "core_tau": core_tau, "beta": beta, "beta_phase_deg": beta_phase_deg, "y_tau": y_tau, "gamma": gamma,
            "rz": model.output_resistance(y_z_low), "rw": model.output_resistance(y_w_low),
            "cx": c_x, "cz": model.node_capacitance(y_z_high, frequency),
            "cw": model.node_capacitance(y_w_high, frequency),
            "vx0": model.offset(op["vx"], beta, op["vy"]), "vw0": model.offset(op["vw"], gamma, op["vz"]),
            "supply": op["supply"], "vy": op["vy"],
        }
    except ValueError as error:
        fail(f"{title}: {error}")


def conveyor(env, folder, device, code, frequency):
    title = f"{device['label']} conveyor code {code}"
    say(f"measuring the {title.replace(' code', ' at code')}, f0 {frequency / 1e6:.4f} MHz")
    op, sweep, responses = run_conveyor(env, folder, title, device, code, frequency)
    return conveyor_figures(op, sweep, responses, frequency, float(env["SIGNOFF_TEMP"]), title)


def pin_laws(env, folder, ib_range, bias):
    """Pin voltages of one conveyor on ideal sinks, fitted to drop = offset + resistance * current."""
    low, high = ib_range
    deck = "\n".join([
        "* Model bench: bias pins",
        includes(env, env["SIGNOFF_NETLIST"]),
        "Vdd vdd 0 dc {vdd}",
        f"Vy y 0 dc {bias['vy']}",
        f"Vz z 0 dc {bias['vy']}",
        f"Iib ib 0 dc {bias['ib']}",
        f"Iia ia 0 dc {bias['ia']}",
        "XCFA vdd 0 y x z w ib ia cccfa",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc Iib {low} {high} {(high - low) / 4}", "wrdata pins_ib.txt v(ib) v(vdd)",
        f"dc Iia {0.75 * bias['ia']} {1.25 * bias['ia']} {0.125 * bias['ia']}", "wrdata pins_ia.txt v(ia) v(vdd)",
        ".endc", ".end",
    ])
    say("measuring the ib and ia pins on ideal sinks")
    simulate(folder, "pins", deck)
    laws = {}
    for pin in ("ib", "ia"):
        sweep = data(folder, f"pins_{pin}.txt")
        drop = column(sweep, "v(vdd)", "pins") - column(sweep, f"v({pin})", "pins")
        try:
            laws[pin] = model.line_fit(column(sweep, "i-sweep", "pins"), drop)
        except ValueError as error:
            fail(f"the {pin} pin: {error}")
    return laws


def fit(env, nominal, transistor, conveyors, laws, q_c):
    """Model parameters from the conveyors at the three codes, with the notes that head the file."""
    middle = conveyors["nominal"]
    alpha = middle["alpha"]

    # Fit each lag to tau + q / IB over the three codes, because the poles behind it follow IB
    currents = [conveyors[name]["ib"] for name in conveyors]
    try:
        mirror = [model.mirror_lag_with_copy(conveyors[name]["tau"], transistor[name].f0, q_c / conveyors[name]["ib"])
                  for name in conveyors]
        tau_p, q_p = model.bias_law(currents, mirror)
        tau_y, q_y = model.bias_law(currents, [conveyors[name]["y_tau"] for name in conveyors])
        tau_x, q_x = model.bias_law(currents, [max(0.0, -conveyors[name]["cx"] * conveyors[name]["rx"])
                                               for name in conveyors])
        kloop = model.loop_bias(middle["rx"], middle["ib"], float(env["SIGNOFF_TEMP"]))
    except ValueError as error:
        fail(f"lag fit: {error}")

    # The model's own I1 and alpha I1 count in idd too
    idd = middle["supply"] - middle["ib"] - middle["ia"] - (1 + alpha) * 2 * kloop * middle["ib"]
    parameters = {
        "alpha": alpha, "kloop": kloop, "beta": middle["beta"], "gamma": middle["gamma"], "tau_c": 0.0, "q_c": q_c,
        "tau_p": tau_p, "q_p": q_p, "tau_y": tau_y, "q_y": q_y, "tau_x": tau_x, "q_x": q_x,
        "vx0": middle["vx0"], "rz": middle["rz"], "rw": middle["rw"], "vw0": middle["vw0"],
        "cx": max(middle["cx"], 0.0), "cz": max(middle["cz"], 0.0), "cw": max(middle["cw"], 0.0),
        "vib": laws["ib"][0], "rib": laws["ib"][1], "via": laws["ia"][0], "ria": laws["ia"][1], "idd": idd,
    }
    notes = [
        "Written by benches/model.py (the model bench) in its run folder",
        f"corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C, transistor conveyor in "
        f"the place of CFA2 at the nominal code {nominal}, f0 {transistor['nominal'].f0 / 1e6:.4f} MHz",
        "q_c/IB fits the transistor filter's HD2 at the nominal code; tau_p + q_p/IB fits the lag of alpha at the "
        "pins at codes 0, nominal and 15 with that copy lag, tau_y + q_y/IB the phase of beta, tau_x + q_x/IB the "
        "x port's inductance over Rx, and kloop the Rx at the nominal code",
    ]
    for name in ("cx", "cz", "cw"):
        if middle[name] < 0:
            notes.append(f"{name} reads {middle[name] * 1e15:.4g} fF, an inductive port, so the model takes 0"
                         + (" and lags its x law instead" if name == "cx" else ""))
    return parameters, notes


def write_parameters(path, parameters, notes):
    try:
        path.write_text(model.parameter_lines(parameters, notes))
    except ValueError as error:
        fail(f"{path.name}: {error}")


def copy_lag(env, folder, nominal, transistor, conveyors, laws, osdi, target_db):
    """q_c whose model HD2 meets the transistors' at the nominal code, by two secant steps on tries of the tone."""
    ib = conveyors["nominal"]["ib"]
    tried = []
    tau_c = 0.0
    for index in range(COPY_LAG_TRIES):
        parameters, notes = fit(env, nominal, transistor, conveyors, laws, tau_c * ib)
        path = folder / f"model_params_try{index}.inc"
        write_parameters(path, parameters, notes)
        model_filter(env, folder, {"nominal": nominal}, osdi, path, f"try{index}")
        hd2, _ = harmonics(folder, f"try{index}")
        say(f"copy lag {1e9 * tau_c:.4g} ns at the nominal code gives HD2 {hd2:.2f} dBc")
        tried.append((tau_c, hd2))
        if index == 0:
            tau_c = TRIAL_COPY_LAG
            continue
        try:
            tau_c = model.copy_lag_for(target_db, tried[-2:])
        except ValueError as error:
            fail(f"copy lag fit: {error}")
    say(f"copy lag {1e9 * tau_c:.4g} ns meets the transistors' HD2 of {target_db:.2f} dBc")
    return tau_c * ib


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])

    # Find the nominal code and take the transistor filter
    nominal, transistor = transistor_filter(env, folder)
    codes = {"code0": 0, "nominal": nominal, "code15": 15}
    say(f"nominal code {nominal}")

    # Measure the transistor conveyor at each code's f0
    device = {"label": "transistor", "subcircuit": "cccfa", "includes": [env["SIGNOFF_NETLIST"]]}
    conveyors = {name: conveyor(env, folder, device, code, transistor[name].f0) for name, code in codes.items()}
    for name, figures in conveyors.items():
        say(f"{name}: IB {1e6 * figures['ib']:.4g} uA, alpha {figures['alpha']:.4f} at "
            f"{figures['alpha_phase_deg']:.3f} deg, {figures['core_phase_deg']:.3f} deg against the x core, "
            f"Rx {figures['rx'] / 1e3:.4g} kohm ({figures['rx_error_pct']:+.2f}% against VT/2IB)")
    ib_values = sorted(figures["ib"] for figures in conveyors.values())
    laws = pin_laws(env, folder, (ib_values[0], ib_values[-1]), conveyors["nominal"])

    # Fit the copy lag to the transistors' HD2, then write the parameters
    osdi = compile_model(folder)
    hd2_transistor, hd3_transistor = harmonics(folder, "transistor")
    q_c = copy_lag(env, folder, nominal, transistor, conveyors, laws, osdi, hd2_transistor)
    parameters, notes = fit(env, nominal, transistor, conveyors, laws, q_c)
    write_parameters(folder / "model_params.inc", parameters, notes)
    for note in notes[2:]:
        say(note)

    # Check the model conveyor against the transistor one at the nominal code
    device = {"label": "model", "subcircuit": "cccfa_model",
              "includes": [ROOT / "model" / "cccfa_model.spice", folder / "model_params.inc"],
              "preload": f".control\npre_osdi {osdi}\n.endc"}
    check = conveyor(env, folder, device, nominal, transistor["nominal"].f0)
    say(f"model conveyor: alpha {check['alpha']:.4f} at {check['alpha_phase_deg']:.3f} deg, "
        f"{check['core_phase_deg']:.3f} deg against the x core, beta at {check['beta_phase_deg']:.3f} deg, "
        f"Rx {check['rx'] / 1e3:.4g} kohm")

    # Run the model filter
    models = model_filter(env, folder, codes, osdi, folder / "model_params.inc", "model")

    # Compare the filters
    try:
        f0_errors = [model.error_pct(models[name].f0, transistor[name].f0) for name in codes]
        q_errors = [model.error_pct(models[name].q, transistor[name].q) for name in codes]
        f0_worst = model.signed_worst(f0_errors)
        q_worst = model.signed_worst(q_errors)
    except ValueError as error:
        fail(str(error))
    for name, f0_error, q_error in zip(codes, f0_errors, q_errors):
        say(f"{name}: model f0 {f0_error:+.2f}%, Q {q_error:+.2f}% against the transistors")
    emit("f0_error_pct", f0_worst)
    emit("q_error_pct", q_worst)
    emit("q_model", models["nominal"].q)
    emit("q_transistor", transistor["nominal"].q)
    emit("gain_model_db", models["nominal"].gain_db)
    emit("gain_transistor_db", transistor["nominal"].gain_db)
    emit("nominal_code", nominal)

    # Print the parameters as measured
    middle = conveyors["nominal"]
    emit("alpha", middle["alpha"])
    emit("alpha_phase_deg", middle["alpha_phase_deg"])
    emit("tau_ns", 1e9 * middle["tau"])
    emit("core_phase_deg", middle["core_phase_deg"])
    emit("core_phase_model_deg", check["core_phase_deg"])
    emit("tau_p_ns", 1e9 * (parameters["tau_p"] + parameters["q_p"] / middle["ib"]))
    emit("beta_phase_deg", middle["beta_phase_deg"])
    emit("beta_phase_model_deg", check["beta_phase_deg"])
    emit("tau_y_ns", 1e9 * (parameters["tau_y"] + parameters["q_y"] / middle["ib"]))
    emit("kloop", parameters["kloop"])
    emit("tau_c_ns", 1e9 * parameters["q_c"] / middle["ib"])
    emit("tau_x_ns", 1e9 * (parameters["tau_x"] + parameters["q_x"] / middle["ib"]))
    emit("cx_model_ff", 1e15 * check["cx"])
    emit("beta", middle["beta"])
    emit("gamma", middle["gamma"])
    emit("rx_code0_kohm", conveyors["code0"]["rx"] / 1e3)
    emit("rx_code15_kohm", conveyors["code15"]["rx"] / 1e3)
    emit("rx_code0_error_pct", conveyors["code0"]["rx_error_pct"])
    emit("rx_code15_error_pct", conveyors["code15"]["rx_error_pct"])
    emit("rz_kohm", middle["rz"] / 1e3)
    emit("rw_kohm", middle["rw"] / 1e3)
    emit("cx_ff", 1e15 * middle["cx"])
    emit("cz_ff", 1e15 * middle["cz"])
    emit("cw_ff", 1e15 * middle["cw"])

    # Take the harmonics of the 20 mVpp tone at the nominal code
    for label in ("model", "transistor"):
        hd2, hd3 = harmonics(folder, label)
        emit(f"hd2_{label}_db", hd2)
        emit(f"hd3_{label}_db", hd3)


if __name__ == "__main__":
    main()
