# Model bench
import argparse
import json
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
RX_STEP = 20e-9
DEAD_BIAS_UA = 0.05
LOW = 0
AT_F0 = -1
BLOCKS = ("ptat_bias", "tune_dac", "vcm_ref")
COMMITTED = ROOT / "model" / "cccfa_model.spice"
SIGNAL = "Vsig src cm dc 0 ac 1"
MEASURED = "model_measured.json"

# Limit sweeps: x held from 0.6 V below to 0.4 V above its level, and z held from its level to either rail while x
# stays 50 mV to either side, so that one half of the loop carries the z current
X_BELOW = 0.6
X_ABOVE = 0.4
X_STEP = 0.01
X_OFFSET = 0.05
Z_STEP = 0.01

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


def filter_control(label, codes):
    """One AC run at each code; codes may hold the search's result."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save v(out) v(cm)"]
    for name, code in codes:
        lines += [f"alterparam code = {code}", "reset", FILTER_SWEEP, bias_check(name),
                  f"wrdata {label}_{name}.txt v(out) v(cm)"]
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


def transistor_filter(env, folder):
    """Find the nominal code, then take the transistor filter at codes 0, nominal and 15."""
    deck = "\n".join([
        "* Model bench: transistor filter",
        includes(env, env["SIGNOFF_NETLIST"], *block_paths(), ROOT / "spice" / "elltune.spice",
                 ROOT / "benches" / "fixture.inc"),
        "Vdd vdd 0 dc {vdd}", SIGNAL,
        f".include {ROOT / 'benches' / 'nearest.inc'}",
        filter_control("transistor", [("code0", 0), ("nominal", "$&const.best"), ("code15", 15)]),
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
    """The model filter at each of codes."""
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
        "Vdd vdd 0 dc {vdd}", SIGNAL,
        f".control\npre_osdi {osdi}\n.endc",
        filter_control(label, list(codes.items())),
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
    ]

    # Take the operating point as the mean of the two x sweep points
    # Every analysis and every point of a DC sweep here searches the operating point again, so no op is run.
    lines += [f"dc Ix {-RX_STEP} {RX_STEP} {2 * RX_STEP}", "wrdata rx.txt v(x)"]
    for name, vector in OP_VALUES.items():
        lines += [f"let op_{name} = mean({vector})", f"echo \"op_{name} = $&op_{name}\""]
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
    currents = column(sweep, "i-sweep", f"{title}, x sweep")
    if currents.size != 2 or abs(currents[0] + currents[1]) > 1e-3 * RX_STEP:
        fail(f"{title}: the x sweep ran over {currents.size} points, not -{RX_STEP:g} and {RX_STEP:g} A")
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
            "supply": op["supply"], "vx": op["vx"], "vy": op["vy"],
        }
    except ValueError as error:
        fail(f"{title}: {error}")


def conveyor(env, folder, device, code, frequency):
    title = f"{device['label']} conveyor code {code}"
    say(f"measuring the {title.replace(' code', ' at code')}, f0 {frequency / 1e6:.4f} MHz")
    op, sweep, responses = run_conveyor(env, folder, title, device, code, frequency)
    return conveyor_figures(op, sweep, responses, frequency, float(env["SIGNOFF_TEMP"]), title)


def bare_conveyor_deck(env, ib_range, bias):
    """One conveyor on ideal sinks: the bias pin sweeps with x open, then the limit sweeps with x held."""
    low, high = ib_range
    vx, vy, vdd = bias["vx"], bias["vy"], float(env["SIGNOFF_VDD"])
    lines = [
        "* Model bench: bias pins and limits",
        includes(env, env["SIGNOFF_NETLIST"]),
        "Vdd vdd 0 dc {vdd}",
        f"Vy y 0 dc {vy}",
        f"Vz z 0 dc {vy}",
        f"Vx hold 0 dc {vx}",
        "Rhold x hold 1e12",
        f"Iib ib 0 dc {bias['ib']}",
        f"Iia ia 0 dc {bias['ia']}",
        "Iw 0 w dc 0",
        "XCFA vdd 0 y x z w ib ia cccfa",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc Iib {low} {high} {(high - low) / 4}", "wrdata pins_ib.txt v(ib) v(vdd)",
        f"dc Iia {0.75 * bias['ia']} {1.25 * bias['ia']} {0.125 * bias['ia']}", "wrdata pins_ia.txt v(ia) v(vdd)",
    ]

    # Hold x at its own level, then sweep it and z outward from there
    # Each sweep starts at the operating point, where its search converges.
    lines += ["alter Rhold = 1e-3",
              f"dc Vx {vx} {vx + X_ABOVE} {X_STEP}", "wrdata x_above.txt v(x) i(vz)",
              f"dc Vx {vx} {vx - X_BELOW} {-X_STEP}", "wrdata x_below.txt v(x) i(vz)"]
    for half, level in (("source", vx - X_OFFSET), ("sink", vx + X_OFFSET)):
        lines += [f"alter Vx dc = {level}",
                  f"dc Vz {vy} {vdd} {Z_STEP}", f"wrdata z_top_{half}.txt v(z) i(vz) v(w)",
                  f"dc Vz {vy} 0 {-Z_STEP}", f"wrdata z_bottom_{half}.txt v(z) i(vz) v(w)"]
    return "\n".join(lines + [".endc", ".end"])


def bare_conveyor(env, folder, ib_range, bias):
    """Pin laws, drop = offset + resistance * current, and the limits of the x, z and w ports."""
    say("measuring the ib and ia pins and the port limits on ideal sinks")
    simulate(folder, "limits", bare_conveyor_deck(env, ib_range, bias))
    laws = {}
    for pin in ("ib", "ia"):
        sweep = data(folder, f"pins_{pin}.txt")
        drop = column(sweep, "v(vdd)", "pins") - column(sweep, f"v({pin})", "pins")
        try:
            laws[pin] = model.line_fit(column(sweep, "i-sweep", "pins"), drop)
        except ValueError as error:
            fail(f"the {pin} pin: {error}")

    # Take each half's largest current, then the z range and the w range within it
    # The z current flows into the pin, out of Vz.
    try:
        z_current = []
        for name in ("x_above", "x_below"):
            z_current.extend(-column(data(folder, f"{name}.txt"), "i(vz)", name))
        source, sink = model.half_limits(z_current, bias["alpha"])
        tops, bottoms, sweeps = [], [], []
        for half in ("source", "sink"):
            for side, edges in (("top", tops), ("bottom", bottoms)):
                sweep = data(folder, f"z_{side}_{half}.txt")
                z = column(sweep, "v(z)", f"z_{side}_{half}")
                edges.append(model.range_edge(z, -column(sweep, "i(vz)", f"z_{side}_{half}")))
                sweeps.append((z, column(sweep, "v(w)", f"z_{side}_{half}")))
        z_high, z_low = min(tops), max(bottoms)
        w_ranges = [model.follower_range(z, w, z_low, z_high) for z, w in sweeps]
        w_low, w_high = min(low for low, _ in w_ranges), max(high for _, high in w_ranges)
    except ValueError as error:
        fail(f"port limits: {error}")
    limits = {"source": source, "sink": sink, "z_high": z_high, "z_low": z_low, "w_high": w_high, "w_low": w_low}
    say(f"limits: source half {1e6 * source:.4g} uA, sink half {1e6 * sink:.4g} uA, z {z_low:.3f} to "
        f"{z_high:.3f} V, w {w_low:.3f} to {w_high:.3f} V, y at {bias['vy']:.3f} V")
    return laws, limits


def committed_copy_lag():
    """tau_c and q_c of the committed default set in model/cccfa_model.spice."""
    try:
        text = COMMITTED.read_text()
    except OSError as error:
        fail(f"{COMMITTED} cannot be read ({error})")
    values = {}
    for name in ("tau_c", "q_c"):
        found = re.findall(rf"^\.param\s+model_{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            fail(f"{COMMITTED} sets model_{name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            fail(f"{COMMITTED} sets model_{name} to {found[0]}, which is no plain number")
        if not values[name] >= 0:
            fail(f"{COMMITTED} sets model_{name} to {found[0]}, which is negative")
    return values["tau_c"], values["q_c"]


def fit(measured, tau_c, q_c):
    """Model parameters from the measured conveyors, with the notes that head the file."""
    conveyors = measured["conveyors"]
    middle = conveyors["nominal"]
    alpha = middle["alpha"]
    limits = measured["limits"]
    laws = measured["laws"]

    # Fit each lag to tau + q / IB over the three codes, because the poles behind it follow IB
    currents = [conveyors[name]["ib"] for name in conveyors]
    try:
        mirror = [model.mirror_lag_with_copy(conveyors[name]["tau"], measured["f0"][name],
                                             tau_c + q_c / conveyors[name]["ib"])
                  for name in conveyors]
        tau_p, q_p = model.bias_law(currents, mirror)
        tau_y, q_y = model.bias_law(currents, [conveyors[name]["y_tau"] for name in conveyors])
        tau_x, q_x = model.bias_law(currents, [max(0.0, -conveyors[name]["cx"] * conveyors[name]["rx"])
                                               for name in conveyors])
        kloop = model.loop_bias(middle["rx"], middle["ib"], measured["temp"])
    except ValueError as error:
        raise ValueError(f"lag fit: {error}") from None

    # The model's own I1 and alpha I1 count in idd too
    idd = middle["supply"] - middle["ib"] - middle["ia"] - (1 + alpha) * 2 * kloop * middle["ib"]
    parameters = {
        "alpha": alpha, "kloop": kloop, "beta": middle["beta"], "gamma": middle["gamma"], "tau_c": tau_c,
        "q_c": q_c, "tau_p": tau_p, "q_p": q_p, "tau_y": tau_y, "q_y": q_y, "tau_x": tau_x, "q_x": q_x,
        "vx0": middle["vx0"], "rz": middle["rz"], "rw": middle["rw"], "vw0": middle["vw0"],
        "cx": max(middle["cx"], 0.0), "cz": max(middle["cz"], 0.0), "cw": max(middle["cw"], 0.0),
        "vib": laws["ib"][0], "rib": laws["ib"][1], "via": laws["ia"][0], "ria": laws["ia"][1], "idd": idd,
        "isource": limits["source"], "ksink": limits["sink"] / (2 * kloop * middle["ib"]),
        "ztop": limits["z_high"] - middle["vy"], "zbottom": limits["z_low"],
        "wtop": limits["w_high"] - middle["vy"], "wbottom": limits["w_low"],
    }
    notes = [
        "Written by benches/model.py (the model bench) in its run folder",
        f"corner {measured['corner']}, {measured['vdd']:g} V, {measured['temp']:g} C, transistor conveyor in the "
        f"place of CFA2 at the nominal code {measured['nominal']}, f0 {measured['f0']['nominal'] / 1e6:.4f} MHz",
        f"tau_c + q_c/IB is {measured['copy_lag_source']}; tau_p + q_p/IB fits the lag of alpha at the pins at "
        "codes 0, nominal and 15 with that copy lag, tau_y + q_y/IB the phase of beta, tau_x + q_x/IB the x port's "
        "inductance over Rx, and kloop the Rx at the nominal code",
        "isource and ksink are the largest z currents over alpha with x held up to 0.6 V from its level, ztop and "
        "zbottom the z range where the z current stays within 2%, wtop and wbottom the w range within it, on the "
        "conveyor with ideal bias sinks at the nominal code",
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


def measure_bench(env, folder):
    """Every transistor run of the bench: the filter at three codes, the conveyors and the bare conveyor."""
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
    laws, limits = bare_conveyor(env, folder, (ib_values[0], ib_values[-1]), conveyors["nominal"])
    measured = {"corner": env["SIGNOFF_CORNER"], "vdd": float(env["SIGNOFF_VDD"]),
                "temp": float(env["SIGNOFF_TEMP"]), "nominal": nominal, "codes": codes,
                "f0": {name: transistor[name].f0 for name in codes}, "conveyors": conveyors, "laws": laws,
                "limits": limits}
    return measured, transistor


def refit(argv):
    """Write a parameter file from an earlier bench run's measurements with another copy lag."""
    parser = argparse.ArgumentParser(prog="benches/model.py refit", description=refit.__doc__)
    parser.add_argument("run", type=Path, help="the bench's run folder, which holds " + MEASURED)
    parser.add_argument("--q-c", type=float, required=True, help="q_c in C, with tau_c 0")
    parser.add_argument("--out", type=Path, required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    try:
        measured = json.loads((args.run / MEASURED).read_text())
    except (OSError, ValueError) as error:
        fail(f"{args.run / MEASURED} cannot be read ({error})")
    if not (math.isfinite(args.q_c) and args.q_c >= 0):
        fail(f"q_c must be a finite number at least 0, not {args.q_c!r}")
    measured["copy_lag_source"] = f"the copy lag q_c = {args.q_c:.6g} C set by benches/model.py refit"
    try:
        parameters, notes = fit(measured, 0.0, args.q_c)
    except (KeyError, TypeError, ValueError) as error:
        fail(f"{args.run / MEASURED}: {error}")
    write_parameters(args.out, parameters, notes)
    ib = measured["conveyors"]["nominal"]["ib"]
    say(f"wrote {args.out}: tau_c {1e9 * args.q_c / ib:.4g} ns and tau_p + q_p/IB "
        f"{1e9 * (parameters['tau_p'] + parameters['q_p'] / ib):.4g} ns at the nominal code")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])

    # Take the transistor filter and conveyors
    measured, transistor = measure_bench(env, folder)
    codes = measured["codes"]
    conveyors = measured["conveyors"]
    nominal = measured["nominal"]

    # Fit the model with the committed copy lag, and keep the measurements for make model's fit of that lag
    tau_c, q_c = committed_copy_lag()
    measured["copy_lag_source"] = "the committed default of model/cccfa_model.spice, which make model fits"
    try:
        parameters, notes = fit(measured, tau_c, q_c)
    except ValueError as error:
        fail(str(error))
    (folder / MEASURED).write_text(json.dumps(measured, indent=1) + "\n")
    write_parameters(folder / "model_params.inc", parameters, notes)
    for note in notes[2:]:
        say(note)

    # Check the model conveyor against the transistor one at the nominal code
    osdi = compile_model(folder)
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
    emit("tau_c_ns", 1e9 * (parameters["tau_c"] + parameters["q_c"] / middle["ib"]))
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
    emit("isource_ua", 1e6 * parameters["isource"])
    emit("ksink", parameters["ksink"])
    emit("ztop_v", parameters["ztop"])
    emit("zbottom_v", parameters["zbottom"])
    emit("wtop_v", parameters["wtop"])
    emit("wbottom_v", parameters["wbottom"])


if __name__ == "__main__":
    if sys.argv[1:2] == ["refit"]:
        refit(sys.argv[2:])
    else:
        main()
