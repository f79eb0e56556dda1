#!/usr/bin/env python3
"""The model bench: block simulations at the corner that signoff sets, the model's parameters from them, and the
model's figures."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import armos_model as model  # noqa: E402
from batch import BenchError, run_ngspice, setting, supply  # noqa: E402
import measure  # noqa: E402

DECKS = ROOT / "model" / "decks"
CYCLES = 2048
AGREEMENT_CYCLES = 256
AGREEMENT_SENSOR = 20e3
NOISE_SENSOR = 100e3
REXT = 49.9e3
PERIOD = 200e-9
VREF = 0.2
SENSORS = (20e3, 40e3, 60e3, 80e3, 100e3)
SWEEP = np.geomspace(20e3, 100e3, 1601)
SHIFT = 0.01
MISMATCH_COPIES = 12
TYPICAL = "tt"
# The comparator's threshold is not simulated: a slow ramp at its input moved VCM by its own kickback more than
# the ramp moved INP, so the threshold is taken at VCM. Only the reset state less this threshold enters a count.
COMPARATOR_OFFSET = 0.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def write_deck(folder, name, template, **fills):
    text = (DECKS / template).read_text()
    fills.setdefault("HEADER", setting("SIGNOFF_HEADER"))
    fills.setdefault("NETLIST", setting("SIGNOFF_NETLIST"))
    fills.setdefault("DECKS", str(DECKS))
    fills.setdefault("ROOT", str(ROOT))
    for key, value in fills.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    path = folder / name
    path.write_text(text)
    return path


def read_printed(output, names, source):
    """Values of 'name = number' lines; a name missing, repeated or not a number fails."""
    values = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(lines) != 1:
            raise BenchError(f"{source}: '{name}' printed {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0]):
            raise BenchError(f"{source}: '{name} = {lines[0]}' is not a number")
        value = float(lines[0])
        if not math.isfinite(value):
            raise BenchError(f"{source}: '{name}' is {value}")
        values[name] = value
    return values


# decks

def echo(name, expression):
    return f"let {name} = {expression}\necho \"{name} = $&{name}\""


def network(name, q, select, sensor=SENSORS[0], reset="high"):
    """One model_network instance with its pads; select is open, ext or sensor."""
    selects = " ".join("high" if select == channel else "0" for channel in ("open", "ext", "sensor"))
    return "\n".join([
        f"X{name} vdda high vref {q} qb_{name} {selects} sns_{name} rext_{name} {reset} i_ch_{name} i_ped_{name} "
        f"i_fb_{name} model_network",
        f"XINV_{name} {q} 0 0 high high qb_{name} sky130_fd_sc_hd__inv_1",
        f"RS_{name} sns_{name} 0 {sensor:g}", f"RE_{name} rext_{name} 0 {REXT:g}"])


def currents(name, index=None):
    at = "" if index is None else f"[{index}]"
    suffix = "" if index is None else f"_{index}"
    return [echo(f"{kind}_{name}{suffix}", f"v(i_{kind}_{name}){at}") for kind in ("ch", "ped", "fb")]


def network_open(folder):
    """Open input with Q low and high: the feedback step, its leak, the pedestal, the reset state and Rref."""
    bank = ["* Rref of this corner from a bank of sixteen strings of the four Rref units at 0.2 V, as in the channel bench",
            ".subckt rref_string top"] + [
        f"XU{unit} {top} {bottom} 0 sky130_fd_pr__res_high_po w=1.41 l=14.3"
        for unit, top, bottom in ((1, "top", "n1"), (2, "n1", "n2"), (3, "n2", "n3"), (4, "n3", "0"))] + [
        ".ends rref_string", "VRREF_BANK rref_bank 0 0.2"] + [f"XRB{index} rref_bank rref_string" for index in range(1, 17)]
    # Cint of this corner: the integrator's five MIM units, read at 1 MHz
    integrator = ["* Cint of this corner, the integrator's five MIM units on an AC source",
                  "VCINT cint_top 0 dc 0 ac 1"] + [
        f"XCINT{unit} cint_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" for unit in range(1, 6)]
    analysis = [f"dc VQ 0 {supply()} {supply()}"] + currents("open", 0) + currents("open", 1) + [
        echo("sum_open", "1e3*(v(xopen.sum)[0] - v(xopen.vcm)[0])"),
        echo("rref_ohm", "16*0.2/abs(i(VRREF_BANK)[0])"),
        "ac lin 1 1meg 1meg",
        echo("cint_pf", "1e12*abs(imag(i(VCINT)))/(2*pi*1e6)")]
    return write_deck(folder, "model_open.sp", "network_op.sp", TITLE="open input with Q low and high", MISMATCH="",
                      NETWORKS="\n".join([network("open", "q_open", "open"), "VQ q_open 0 0"] + bank + integrator),
                      ANALYSIS="\n".join(analysis))


def network_ext(folder):
    """Rext selected with Q high. Its operating point also seeds the mismatch copies, which share the state."""
    analysis = ["op", "print all"] + currents("ext") + [echo("pad_ext", "1e3*(v(rext_ext) - v(vref))")]
    return write_deck(folder, "model_ext.sp", "network_op.sp", TITLE="Rext selected with Q high", MISMATCH="",
                      NETWORKS=network("ext", "high", "ext"), ANALYSIS="\n".join(analysis))


def network_sensor(folder):
    """Sensor selected with Q low, swept over the sensor range."""
    analysis = [f"dc RS_sensor {SENSORS[0]:g} {SENSORS[-1]:g} {SENSORS[1] - SENSORS[0]:g}"]
    for index in range(len(SENSORS)):
        analysis += currents("sensor", index) + [echo(f"pad_sensor_{index}", f"1e3*(v(sns_sensor)[{index}] - v(vref)[{index}])")]
    return write_deck(folder, "model_sensor.sp", "network_op.sp", TITLE="sensor selected with Q low", MISMATCH="",
                      NETWORKS=network("sensor", "0", "sensor"), ANALYSIS="\n".join(analysis))


def network_mismatch(folder, ext_output):
    """Mismatch copies of the Rext network, each started from the nominal operating point. From the nominal state
    Newton converges at once, where gmin stepping on sixteen networks took three times as long."""
    state = {}
    for match in re.finditer(rf"^xext\.([\w.]+) = ({NUMBER})$", ext_output, re.MULTILINE):
        state[match.group(1)] = match.group(2)
    for pad in ("sns_ext", "rext_ext"):
        found = re.search(rf"^{pad} = ({NUMBER})$", ext_output, re.MULTILINE)
        if not found:
            raise BenchError(f"model_ext: no operating point for {pad}")
        state[pad] = found.group(1)
    if len(state) < 50:
        raise BenchError(f"model_ext: only {len(state)} node voltages printed")
    copies, nodesets, analysis = [], [], ["op"]
    for index in range(1, MISMATCH_COPIES + 1):
        name = f"m{index}"
        copies.append(network(name, "high", "ext"))
        for node, value in state.items():
            if "#" in node:
                continue
            target = node.replace("_ext", f"_{name}") if node in ("sns_ext", "rext_ext") else f"x{name}.{node}"
            nodesets.append(f".nodeset v({target})={value}")
        analysis += [echo(f"ch_{name}", f"v(i_ch_{name})"), echo(f"fb_{name}", f"v(i_fb_{name})"),
                     echo(f"drive_{name}", f"1e3*(v(rext_{name}) - v(vref))")]
    mismatch = "\n".join(["* Every copy draws its own mismatch with the kit's switch on, from the run's fixed seed.",
                          ".param MC_MM_SWITCH=1"])
    return write_deck(folder, "model_mismatch.sp", "network_op.sp", TITLE="offsets and mirror ratio over mismatch copies",
                      MISMATCH=mismatch, NETWORKS="\n".join(copies + nodesets), ANALYSIS="\n".join(analysis))


def network_noise(folder):
    return write_deck(folder, "model_noise.sp", "network_noise.sp", SENSOR=f"{NOISE_SENSOR:g}")


def transitions(folder):
    return write_deck(folder, "model_tran.sp", "transitions.sp")


def channel(folder):
    return write_deck(folder, "model_channel.sp", "channel256.sp", SENSOR=f"{AGREEMENT_SENSOR:g}",
                      CYCLES=AGREEMENT_CYCLES, VDD=supply(), VDDD=setting("SIGNOFF_VDDD"))


# parameters

MICRO = 1e-6
MILLI = 1e-3


def open_parameters(output):
    """Iref is read at the switch's port. Its error against VREF/Rref holds the V-to-I offset and the mirror's
    error together, referred to VREF, because no net inside the drawn reference is read."""
    names = [f"{kind}_open_{index}" for index in (0, 1) for kind in ("ch", "ped", "fb")]
    values = read_printed(output, names + ["sum_open", "rref_ohm", "cint_pf"], "model_open")
    iref = (values["fb_open_1"] - values["fb_open_0"]) * MICRO
    return {"iref": iref, "feedback_low": values["fb_open_0"] * MICRO,
            "pedestal": values["ped_open_0"] * MICRO, "open_current": values["ch_open_0"] * MICRO,
            "reset_state": values["sum_open"] * MILLI, "reference_offset": iref * values["rref_ohm"] - VREF,
            "rref": values["rref_ohm"], "cint": values["cint_pf"] * 1e-12}


def ext_parameters(output):
    values = read_printed(output, ["ch_ext", "pad_ext"], "model_ext")
    offset = values["pad_ext"] * MILLI
    return {"ext_pad_offset": offset, "leak_ext": values["ch_ext"] * MICRO - (0.2 + offset) / REXT}


def sensor_parameters(output):
    """Pad offset as a straight line in the load conductance, and the off cascodes' leak beside the pad current."""
    names = [f"{kind}_sensor_{index}" for index in range(len(SENSORS)) for kind in ("ch", "pad")]
    values = read_printed(output, names, "model_sensor")
    offsets = np.array([values[f"pad_sensor_{index}"] for index in range(len(SENSORS))]) * MILLI
    through = np.array([values[f"ch_sensor_{index}"] for index in range(len(SENSORS))]) * MICRO
    slope, offset = np.polyfit(1 / np.array(SENSORS), offsets, 1)
    return {"pad_offset": float(offset), "pad_slope": float(slope),
            "leak_sensor": float(np.mean(through - (0.2 + offsets) / np.array(SENSORS)))}


def mismatch_parameters(output, rref):
    """The reference's spread is Iref at the port against VREF over the nominal Rref, so it holds the V-to-I
    offset, Rref's own mismatch and the mirror's."""
    kinds = ("ch", "fb", "drive")
    names = [f"{kind}_m{index}" for index in range(1, MISMATCH_COPIES + 1) for kind in kinds]
    values = read_printed(output, names, "model_mismatch")
    column = {kind: np.array([values[f"{kind}_m{index}"] for index in range(1, MISMATCH_COPIES + 1)]) for kind in kinds}
    gain = (column["ch"] / column["fb"]) * REXT / rref
    reference = column["fb"] * MICRO * rref / VREF
    return {"drive_offset_sigma": float(np.std(column["drive"], ddof=1)) * MILLI,
            "reference_sigma": float(np.std(reference, ddof=1) / np.mean(reference)),
            "gain_sigma": float(np.std(gain, ddof=1) / np.mean(gain))}


def noise_parameters(folder, output):
    values = read_printed(output, ["threshold_rms", "integ_gain", "sum_conductance"], "model_noise")
    if values["integ_gain"] <= 1:
        raise BenchError(f"model_noise: integrator gain of {values['integ_gain']:g}")
    spectra = {}
    frequency = None
    for name in ("channel", "feedback", "pedestal"):
        waves = measure.read_waves(folder / f"noise_{name}.txt")
        if set(waves) != {"frequency", "onoise_spectrum"}:
            raise BenchError(f"noise_{name}.txt holds {', '.join(sorted(waves))}, not a frequency and a spectrum")
        if frequency is not None and not np.array_equal(frequency, waves["frequency"]):
            raise BenchError(f"noise_{name}.txt is on another frequency grid")
        frequency = waves["frequency"]
        spectra[name] = (waves["onoise_spectrum"] * MICRO) ** 2
    return {"frequency": frequency, "input_psd": spectra["channel"] + spectra["pedestal"],
            "reference_psd": spectra["feedback"], "threshold_rms": values["threshold_rms"],
            "integ_gain": values["integ_gain"], "sum_conductance": values["sum_conductance"]}


def transition_parameters(output):
    return {"transition_charge": read_printed(output, ["qerr_fc"], "model_tran")["qerr_fc"] * 1e-15}


def transistor_count(folder):
    figures = measure.channel(folder)
    waves = measure.read_waves(folder / "channel.txt")
    if measure.scalar(waves, "cycles") != AGREEMENT_CYCLES or measure.scalar(waves, "rsens_ohm") != AGREEMENT_SENSOR:
        raise BenchError("the channel run did not take the agreement's cycles and sensor")
    return figures["n_counts"]


# bench

def main():
    folder = Path(setting("SIGNOFF_DIR"))
    typical = setting("SIGNOFF_PROCESS") == TYPICAL
    (folder / "network.sp").write_text((DECKS / "network.sp").read_text())
    decks = {"channel": channel(folder)} if typical else {}
    decks.update({"tran": transitions(folder), "ext": network_ext(folder),
                  "open": network_open(folder), "sensor": network_sensor(folder),
                  "noise": network_noise(folder)})

    # The channel transient is the longest run, so it starts first, and the mismatch copies wait for the nominal
    # Rext network's operating point. At most three simulations run at once.
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(run_ngspice, deck)
                   for name, deck in decks.items()}
        ext_output, _ = futures["ext"].result()
        futures["mismatch"] = pool.submit(run_ngspice, network_mismatch(folder, ext_output))
        results = {name: future.result() for name, future in futures.items()}
    outputs = {name: output for name, (output, _) in results.items()}
    print("ngspice CPU: " + ", ".join(f"{name} {cpu:.1f} s" for name, (_, cpu) in results.items()), file=sys.stderr)

    block = {**open_parameters(outputs["open"]), **ext_parameters(outputs["ext"]),
             **sensor_parameters(outputs["sensor"]),
             **transition_parameters(outputs["tran"])}
    mismatch = mismatch_parameters(outputs["mismatch"], block["rref"])
    noise = noise_parameters(folder, outputs["noise"])
    block.update(integ_gain=noise["integ_gain"], sum_conductance=noise["sum_conductance"])
    channel_model = model.Channel(
        period=PERIOD, cint=block["cint"], iref=block["iref"], feedback_low=block["feedback_low"], pedestal=block["pedestal"],
        vref=VREF, pad_offset=block["pad_offset"], pad_slope=block["pad_slope"], leak_sensor=block["leak_sensor"],
        leak_ext=block["leak_ext"], ext_pad_offset=block["ext_pad_offset"], open_current=block["open_current"],
        reset_state=block["reset_state"], comparator_offset=COMPARATOR_OFFSET,
        leak_per_cycle=PERIOD * block["sum_conductance"] / (block["integ_gain"] * block["cint"]),
        transition_charge=block["transition_charge"]).validated()

    # full conversions and calibration
    sweep = model.calibration_sweep(channel_model, REXT, SWEEP, CYCLES)
    counts = {name: model.convert(channel_model, channel_model.input_current("sensor", resistance), CYCLES)
              for name, resistance in (("n20k", 20e3), ("n49k9", 49.9e3), ("n100k", 100e3))}
    errors = model.errors_before_and_after(channel_model, REXT, block["rref"], sweep, CYCLES)
    short = model.convert(channel_model, channel_model.input_current("sensor", AGREEMENT_SENSOR), AGREEMENT_CYCLES)

    # noise at 100 kOhm
    ones = float(channel_model.input_current("sensor", NOISE_SENSOR) / channel_model.iref)
    sigma, current_part, threshold_part = model.count_sigma(
        noise["frequency"], noise["input_psd"], noise["reference_psd"], ones, noise["threshold_rms"], channel_model,
        CYCLES)

    figures = {
        "n0_counts": model.open_count_floor(channel_model, CYCLES),
        "n0_reset_state_counts": sweep.n0,
        "next_counts": sweep.next_count,
        "n20k_counts": counts["n20k"],
        "n49k9_counts": counts["n49k9"],
        "n100k_counts": counts["n100k"],
        "cal_error_pct": 100 * model.worst(sweep.error),
        "cal_error_rms_pct": 100 * float(np.sqrt(np.mean(sweep.error ** 2))),
        "host_rejected_points": sweep.rejected,
        **errors,
        "gain_error_256_pct": 100 * (short / (AGREEMENT_CYCLES * block["rref"] / AGREEMENT_SENSOR) - 1),
        "gain_sigma_pct": 100 * model.gain_error_sigma(VREF, mismatch["drive_offset_sigma"],
                                                      mismatch["reference_sigma"]),
        "gain_sigma_copies_pct": 100 * mismatch["gain_sigma"],
        "drive_offset_sigma_mv": 1e3 * mismatch["drive_offset_sigma"],
        "reference_sigma_pct": 100 * mismatch["reference_sigma"],
        "code_sigma_counts": sigma,
        "code_sigma_current_counts": current_part,
        "code_sigma_threshold_counts": threshold_part,
        "model_n256_counts": short,
        "iref_ua": 1e6 * channel_model.iref,
        "iped_na": 1e9 * channel_model.pedestal,
        "pad_offset_mv": 1e3 * channel_model.pad_offset,
        "reference_offset_mv": 1e3 * block["reference_offset"],
        "cint_pf": 1e12 * block["cint"],
        "reset_state_mv": 1e3 * channel_model.reset_state,
        "transition_charge_fc": 1e15 * channel_model.transition_charge,
        "integ_gain_db": 20 * math.log10(block["integ_gain"]),
        "sum_conductance_ns": 1e9 * block["sum_conductance"],
        "leak_per_cycle_ppm": 1e6 * channel_model.leak_per_cycle,
        "rref_ohm": block["rref"],
    }
    # the sweep for the datasheet's plot
    np.savetxt(folder / "model_sweep.txt", np.column_stack([sweep.resistance, sweep.sensor_counts, 100 * sweep.error]),
               header="resistance_ohm counts calibrated_error_pct", fmt="%.6g")
    if typical:
        transistors = transistor_count(folder)
        figures["transistor_n256_counts"] = transistors
        figures["agree_counts"] = short - transistors
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
