#!/usr/bin/env python3
"""Command benches of the real-number model: SNDR, calibration and agreement with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import dsm_measure  # noqa: E402

F_CLK = 5e6
FULL_SCALE = 0.6
BAND = 25e3
# first rise of the bench clock in the whole-modulator decks (t_clock)
FIRST_CLOCK = 2.5e-6
# levels of the SNDR-against-level curve, dBFS
LEVELS_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2, -1, 0)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# figures and netlists

def parse_figures(text):
    """Every "name = number" line of a log; a later line overrides an earlier one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def subcircuit(netlist, name):
    """Lines of one .subckt in a netlist, continuation lines joined."""
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[:1] and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise BenchError(f"the netlist has no subcircuit {name}")


def without_subcircuit(netlist, name):
    """The netlist with one .subckt left out."""
    kept = []
    skipping = False
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            skipping = True
            continue
        if skipping:
            if words[:1] and words[0].lower() == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise BenchError(f"subcircuit {name} has no .ends")
    return "\n".join(kept) + "\n"


def value_of(word):
    """A SPICE number with its scale suffix."""
    exponents = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9"}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise BenchError(f"not a number: {word!r}")
    return float(match.group(1) + exponents.get(match.group(2), ""))


def mim_units(lines, first, second):
    """(w, l) of every cap_cmim between two nets, in either order."""
    units = []
    for line in lines:
        words = line.split()
        if "cap_cmim" not in [word.lower() for word in words]:
            continue
        if {words[1], words[2]} != {first, second}:
            continue
        size = {}
        for word in words[3:]:
            if "=" in word:
                key, value = word.split("=", 1)
                size[key.lower()] = value_of(value)
        if "w" not in size or "l" not in size:
            raise BenchError(f"cap_cmim without w and l: {line}")
        units.append((size["w"], size["l"]))
    if not units:
        raise BenchError(f"no cap_cmim between {first} and {second}")
    return units


# the loop's capacitors, named by the nets that each one joins in sc1 and sc2
CAPACITORS = {
    "CIN1": ("sc1", "top_p", "dinp"),
    "CDAC1": ("sc1", "top_p", "da1p"),
    "CG": ("sc1", "top_p", "ag_p"),
    "CI1": ("sc1", "s1p", "y1n"),
    "CS2": ("sc2", "top_p", "ain_p"),
    "CDAC2": ("sc2", "top_p", "da2p"),
    "CI2": ("sc2", "s2m", "y2p"),
}


# simulations

class Run:
    """One corner or sample: decks built on signoff's header and netlist, run in their own folder."""

    def __init__(self, folder=None):
        environment = os.environ
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None
        self.folder = Path(folder or environment.get("SIGNOFF_DIR", "."))
        self.temp = float(environment.get("SIGNOFF_TEMP", "27"))
        self.vdd = float(environment.get("SIGNOFF_VDD", "1.2"))
        self.folder.mkdir(parents=True, exist_ok=True)
        pdk = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        # the kit's .spiceinit leaves ngspice on two threads, so each run is held to one, as in signoff's decks
        spiceinit = (pdk / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        (self.folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
        self.environment = dict(environment, PDK="ihp-sg13g2", PDK_ROOT=str(pdk.parent))

    def deck(self, name, body_path, netlist=None, options=None):
        """Runs a deck of benches/ on this corner's header and netlist, and returns its figures."""
        body = Path(body_path).read_text().splitlines()
        text = [body[0], f".include {self.header}", f".include {netlist or self.netlist}"]
        if options:
            text.append(f".options {options}")
        text += [line.replace("$ROOT", str(ROOT)) for line in body[1:]]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(text) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=self.environment, timeout=1800)
        output = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice stopped on {name} (exit {result.returncode}), see {log}")
        for line in output.splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE) and "errors" not in line.lower():
                raise BenchError(f"{name}: {line.strip()}")
        return parse_figures(output)

    def schematic_ota1_netlist(self):
        """The netlist with the drawn ota1 replaced by its schematic, whose device names the noise deck reads."""
        text = without_subcircuit(self.netlist.read_text(), "ota1")
        path = self.folder / "netlist_ota1_schematic.spice"
        path.write_text(text + (ROOT / "cells" / "ota1.sp").read_text())
        return path

    def capacitors(self):
        """Capacitor values at this corner: units counted in the netlist, each size measured by an ac run."""
        netlist = self.netlist.read_text()
        cells = {cell: subcircuit(netlist, cell) for cell in ("sc1", "sc2")}
        units = {name: mim_units(cells[cell], first, second) for name, (cell, first, second) in CAPACITORS.items()}
        sizes = sorted({size for unit in units.values() for size in unit})
        lines = ["Capacitance of each cap_cmim size"]
        for index, (width, length) in enumerate(sizes):
            lines += [f"xc{index} n{index} 0 cap_cmim w={width:.4g} l={length:.4g}", f"v{index} n{index} 0 dc 0 ac 1"]
        lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
        for index in range(len(sizes)):
            lines += [f"let c{index} = -imag(i(v{index}))/(2*pi*1e6)", f'echo "c{index} = $&c{index}"']
        lines += [".endc", ".end"]
        body = self.folder / "mim_sizes_body.sp"
        body.write_text("\n".join(lines) + "\n")
        figures = self.deck("mim_sizes", body)
        value = dict(zip(sizes, need(figures, [f"c{index}" for index in range(len(sizes))], "mim_sizes")))
        return {name: sum(value[size] for size in unit) for name, unit in units.items()}

    def parameters(self, offset_from_integrator):
        """Model parameters from the block benches at this corner."""
        ota1 = self.deck("ota1_ac", ROOT / "benches" / "ota1_ac.sp")
        gain1, gain1_swing, ugbw1, vos16 = need(
            ota1, ["dc_gain_db_c16", "dc_gain_db_swing", "ugbw_mhz_c16", "trim_vos_c16_mv"], "ota1_ac")
        slew = self.deck("ota1_slew", ROOT / "benches" / "ota1_slew.sp")
        (slew1,) = need(slew, ["slew_v_us"], "ota1_slew")
        # The second OTA's centre gain is read open loop with its inputs shorted, where a mismatch sample's
        # offset drives the outputs off centre (37 to 44 dB seen), so the model takes the worst gain over the
        # swing, read with the outputs held, at every output.
        ota2 = self.deck("ota2_ac", ROOT / "benches" / "ota2_ac.sp")
        gain2, gbw2 = need(ota2, ["dc_gain_db_swing", "gbw_mhz"], "ota2_ac")
        # ngspice refuses .noise with KLU
        noise = self.deck("ota1_noise", ROOT / "benches" / "ota1_noise.sp", self.schematic_ota1_netlist(), "sparse")
        inband, pair_flicker, load_flicker, sampled, cp = need(
            noise, ["inband_noise_uvrms", "pair_flicker_uvrms", "load_flicker_uvrms", "sampled_noise_v2", "cp_pf"],
            "ota1_noise")
        capacitors = self.capacitors()

        # the OTA's own in-band noise reaches the input with (Cin1 + Cdac1 + Cg) / Cin1
        gain_lf = (capacitors["CIN1"] + capacitors["CDAC1"] + capacitors["CG"]) / capacitors["CIN1"]
        flicker = (pair_flicker ** 2 + load_flicker ** 2) * 1e-12
        white = max(inband ** 2 * 1e-12 - flicker, 0.0)
        parameters = dict(capacitors)
        parameters.update(
            CP1=cp * 1e-12, GAIN1_DB=gain1, GAIN1_SWING_DB=gain1_swing, UGBW1=ugbw1 * 1e6, SLEW1=slew1 * 1e6,
            GAIN2_DB=gain2, GAIN2_SWING_DB=gain2, UGBW2=gbw2 * 1e6,
            FLICKER_V2=flicker * gain_lf ** 2, WHITE_V2=white * gain_lf ** 2, SAMPLED_V2=sampled, TEMP_C=self.temp)

        if offset_from_integrator:
            offset = self.deck("int1_offset", ROOT / "benches" / "int1_offset.sp")
            values = need(offset, ["offset_mv"] + [f"step{bit}_mv" for bit in range(5)], "int1_offset")
            parameters["OFFSET"] = values[0] * 1e-3
            for bit in range(5):
                parameters[f"STEP{bit}"] = values[1 + bit] * 1e-3
            parameters["_offset"] = offset
        else:
            # the OTA's offset at code 16 alone, referred to the input
            parameters["OFFSET"] = vos16 * 1e-3 * gain_lf
        return parameters


# model in Icarus

def parameter_file(parameters, path, **extra):
    values = {name: value for name, value in parameters.items() if not name.startswith("_")}
    values.update(extra)
    lines = []
    for name, value in values.items():
        if isinstance(value, bool):
            lines.append(f".{name}(1'b{int(value)})")
        elif isinstance(value, int):
            lines.append(f".{name}({value})")
        else:
            lines.append(f".{name}({value:.9e})")
    Path(path).write_text(",\n".join(lines) + "\n")


def run_model(folder, testbench, sources, plusargs, top):
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(image)]
    command += [str(ROOT / source) for source in sources] + [str(ROOT / testbench)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:400]}")
    result = subprocess.run(["vvp", "-n", str(image)] + [f"+{argument}" for argument in plusargs],
                            cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise BenchError(f"{top} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return parse_figures(result.stdout)


def read_bits(path):
    text = Path(path).read_text().split()
    if not text:
        raise BenchError(f"{path} holds no bits")
    if any(word not in ("0", "1") for word in text):
        raise BenchError(f"{path} holds something other than 0 and 1")
    return np.array([int(word) for word in text])


def band_bin(cycles):
    """The last FFT bin inside the 25 kHz band."""
    return int(BAND * cycles / F_CLK)


def tone_powers(bits, tone_bin, band_bin, signal_half_width=2, dc_bins=3, harmonics=False):
    """Signal and in-band noise power of a Hann-windowed FFT, the tone spread over its own five bins.

    The noise sums bins dc_bins to band_bin less the tone's. With harmonics, the tone's harmonics inside the band
    (each over five bins) are left out of the noise and returned as a third power, for the SNR."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 1024:
        raise BenchError("too few bits for a spectrum")
    if not dc_bins + signal_half_width < tone_bin < band_bin - signal_half_width:
        raise BenchError("the tone is not inside the band")
    levels = 2.0 * bits - 1.0 if set(np.unique(bits)) <= {0.0, 1.0} else bits
    window = np.hanning(levels.size)
    power = np.abs(np.fft.rfft(levels * window)) ** 2
    signal_bins = set(range(tone_bin - signal_half_width, tone_bin + signal_half_width + 1))
    harmonic_bins = set()
    if harmonics:
        for order in range(2, band_bin // tone_bin + 2):
            centre = order * tone_bin
            harmonic_bins |= set(range(centre - signal_half_width, centre + signal_half_width + 1))
        harmonic_bins -= signal_bins
    band = set(range(dc_bins, band_bin + 1))
    signal = sum(power[index] for index in sorted(signal_bins))
    noise = sum(power[index] for index in sorted(band - signal_bins - harmonic_bins))
    distortion = sum(power[index] for index in sorted(band & harmonic_bins))
    if noise <= 0:
        raise BenchError("no noise in the band")
    return (signal, noise, distortion) if harmonics else (signal, noise)


def sndr_db(bits, tone_bin, band_bin, signal_half_width=2, dc_bins=3):
    """SNDR of a bitstream over bins dc_bins to band_bin of a Hann-windowed FFT, with the tone in its own bin."""
    signal, noise = tone_powers(bits, tone_bin, band_bin, signal_half_width, dc_bins)
    return 10.0 * math.log10(signal / noise)


def pooled_sndr_db(powers):
    """SNDR of several records of one tone, their signal powers and noise powers summed."""
    if not powers:
        raise BenchError("no records to pool")
    return 10.0 * math.log10(sum(signal for signal, _ in powers) / sum(noise for _, noise in powers))


# the three benches

def tone_conversion(arguments, bits_name):
    """The tone's FFT bin and the conversion bench's arguments, the tone moved onto a whole bin."""
    cycles = arguments.cycles
    tone_bin = round(arguments.tone * cycles / F_CLK)
    amplitude = FULL_SCALE * 10 ** (arguments.level / 20)
    plusargs = [f"cycles={cycles}", f"skip={arguments.skip}", f"amplitude={amplitude:.9e}",
                f"frequency={tone_bin * F_CLK / cycles:.9e}", "dc=0", f"bits={bits_name}"]
    return tone_bin, plusargs

def sndr_bench(arguments):
    """The tone converted with eight noise seeds, signal and noise pooled over them."""
    run = Run()
    parameters = run.parameters(offset_from_integrator=False)
    cycles = arguments.cycles
    tone_bin, plusargs = tone_conversion(arguments, "bits.txt")
    seeds = [arguments.seed + index for index in range(arguments.seeds)]
    powers = []
    for seed in seeds:
        # bits.txt is left from the first seed, which the spectrum plot reads
        name = "bits.txt" if seed == seeds[0] else "bits_seed.txt"
        parameter_file(parameters, run.folder / "model_parameters.svh", R_REF=arguments.r_ref, SEED=seed)
        run_model(run.folder, "tb/model_conversion_tb.sv", ["rtl/modulator_model.sv"],
                  [word if not word.startswith("bits=") else f"bits={name}" for word in plusargs],
                  "model_conversion_tb")
        bits = read_bits(run.folder / name)
        if bits.size != cycles:
            raise BenchError(f"the model wrote {bits.size} bits with seed {seed}, expected {cycles}")
        powers.append(tone_powers(bits, tone_bin, band_bin(cycles)))
    print_parameters(parameters)
    for seed, (signal, noise) in zip(seeds, powers):
        print(f"sndr_db_seed{seed} = {10.0 * math.log10(signal / noise):.3f}")
    print(f"sndr_db_lowest_seed = {min(10.0 * math.log10(signal / noise) for signal, noise in powers):.3f}")
    print(f"sndr_seeds = {len(seeds)}")
    print(f"sndr_first_seed = {seeds[0]}")
    print(f"sndr_db = {pooled_sndr_db(powers):.3f}")


def level_bench(arguments):
    """SNDR and SNR against the tone's level, one noise seed, the block decks run once."""
    run = Run()
    parameters = run.parameters(offset_from_integrator=False)
    cycles = arguments.cycles
    parameter_file(parameters, run.folder / "model_parameters.svh", R_REF=arguments.r_ref, SEED=arguments.seed)
    rows = []
    for level in LEVELS_DBFS:
        arguments.level = level
        tone_bin, plusargs = tone_conversion(arguments, "level_bits.txt")
        run_model(run.folder, "tb/model_conversion_tb.sv", ["rtl/modulator_model.sv"], plusargs, "model_conversion_tb")
        bits = read_bits(run.folder / "level_bits.txt")
        if bits.size != cycles:
            raise BenchError(f"the model wrote {bits.size} bits at {level} dBFS, expected {cycles}")
        signal, noise, distortion = tone_powers(bits, tone_bin, band_bin(cycles), harmonics=True)
        rows.append((level, 10.0 * math.log10(signal / (noise + distortion)), 10.0 * math.log10(signal / noise)))
    lines = ["level_dbfs,sndr_db,snr_db"] + [f"{level:g},{sndr:.3f},{snr:.3f}" for level, sndr, snr in rows]
    (run.folder / "sndr_level.csv").write_text("\n".join(lines) + "\n")
    peak_level, peak_sndr, _ = max(rows, key=lambda row: row[1])
    print_parameters(parameters)
    for level, sndr, snr in rows:
        tag = f"m{-level:g}" if level < 0 else f"{level:g}"
        print(f"sndr_db_{tag} = {sndr:.3f}")
        print(f"snr_db_{tag} = {snr:.3f}")
    print(f"peak_sndr_db = {peak_sndr:.3f}")
    print(f"peak_level_dbfs = {peak_level:g}")
    print(f"dynamic_range_db = {dynamic_range_db(rows):.3f}")


def dynamic_range_db(rows, fit=(-80.0, -40.0)):
    """Full scale over the level at which the SNR is 0 dB, from a unit-slope fit of the SNR at low levels.

    At low levels the SNR follows the level one for one, so the fit only sets the intercept. Levels below the fit
    are left out because the noise in the tone's own bins lifts their SNR."""
    low = [(level, snr) for level, _, snr in rows if fit[0] <= level <= fit[1]]
    if len(low) < 2:
        raise BenchError(f"fewer than two levels from {fit[0]:g} to {fit[1]:g} dBFS")
    return float(np.mean([snr - level for level, snr in low]))


def cal_bench(arguments):
    run = Run()
    parameters = run.parameters(offset_from_integrator=True)
    offset = parameters["_offset"]
    parameter_file(parameters, run.folder / "model_parameters.svh", SEED=arguments.seed)
    plusargs = [f"limit={arguments.limit}"]
    figures = run_model(run.folder, "tb/model_calibration_tb.sv", ["rtl/modulator_model.sv", "rtl/offset_cal.sv"],
                        plusargs, "model_calibration_tb")
    code, cycles = need(figures, ["code", "cycles"], "model_calibration_tb")
    code = int(code)
    steps = [parameters[f"STEP{bit}"] for bit in range(5)]
    predicted = residual_offset(parameters["OFFSET"], steps, code)
    (high,) = need(offset, ["high_mv"], "int1_offset")
    step_sum_miss = high * 1e-3 - residual_offset(parameters["OFFSET"], steps, 31)

    # the same deck, so the same mismatch draws, with the trim held at the chosen code
    body = run.folder / "int1_code_body.sp"
    body.write_text(code_deck((ROOT / "benches" / "int1_offset.sp").read_text(), code))
    (simulated,) = need(run.deck("int1_code", body), ["offset_at_code_mv"], "int1_code")

    print_parameters(parameters)
    for name in ("cover_lsb", "step_min_mv", "lsb_mv", "high_mv"):
        print(f"{name} = {need(offset, [name], 'int1_offset')[0]:.6g}")
    print(f"step_sum_miss_mv = {step_sum_miss * 1e3:.4f}")
    print(f"code = {code}")
    print(f"offset_before_mv = {parameters['OFFSET'] * 1e3:.4f}")
    print(f"offset_after_predicted_mv = {abs(predicted) * 1e3:.4f}")
    print(f"offset_after_mv = {abs(simulated):.4f}")
    print(f"time_ms = {cycles / F_CLK * 1e3:.4f}")


def code_deck(text, code):
    """The offset deck with its trim sources held at one code and its readings replaced by the offset there.

    Only the trim's voltage sources change, so the devices and their mismatch draws are those of the offset
    deck. The offset is read where that deck reads code 16, after four transfers."""
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside the trim")
    lines = text.splitlines()
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    gain = [line for line in lines if line.strip().startswith("let noise_gain")]
    if len(control) != 1 or len(gain) != 1:
        raise BenchError("the offset deck has no single .control block with its noise gain")
    kept, found, stops = [], set(), 0
    for line in lines[:control[0]]:
        # the run stops just after the reading, the step ceiling and so every step before it as in the offset deck
        words = line.split()
        if words[:1] == [".tran"]:
            if len(words) < 5:
                raise BenchError(f"the offset deck's .tran has no step ceiling: {line}")
            words[2] = "2.82u"
            line = " ".join(words)
            stops += 1
        match = re.match(r"vt([0-4])\s", line)
        if match:
            bit = int(match.group(1))
            found.add(bit)
            level = "pwl(0 0 1u {vdd})" if code >> bit & 1 else "0"
            line = f"vt{bit} st{bit} 0 {level}"
        kept.append(line)
    if stops != 1:
        raise BenchError("the offset deck has no single .tran")
    if found != set(range(5)):
        raise BenchError(f"the offset deck drives trim bits {sorted(found)}, not all five")
    kept += [".control", "run", gain[0], "let summing = v(xint.s1m) - v(xint.s1p)",
             "meas tran at_code find summing at=2.798u", "let offset_at_code_mv = 1e3 * noise_gain * at_code",
             'echo "offset_at_code_mv = $&offset_at_code_mv"', ".endc", ".end"]
    return "\n".join(kept) + "\n"


def agree_bench(arguments):
    """Ones density at -6 dBFS dc over 256 cycles, trim at 5'b10000, transistors against the model."""
    run = Run()
    cycles, dc = 256, 0.3
    run.deck("agree", ROOT / "benches" / "agree.sp")
    trace = dsm_measure.load_trace(run.folder / "agree_trace", ["clock", "bit"])
    chosen = decisions(*trace["clock"], trace["bit"][1], cycles)
    transistors = dsm_measure.density(chosen)

    # the transistors' transient is noiseless, so the model runs without its noise here
    parameters = run.parameters(offset_from_integrator=False)
    parameter_file(parameters, run.folder / "model_parameters.svh", R_REF=10.0, NOISE=False, SEED=1)
    plusargs = [f"cycles={cycles}", "skip=0", "amplitude=0", "frequency=0", f"dc={dc}", "bits=model_bits.txt"]
    run_model(run.folder, "tb/model_conversion_tb.sv", ["rtl/modulator_model.sv"], plusargs, "model_conversion_tb")
    model = dsm_measure.density(read_bits(run.folder / "model_bits.txt"))
    print_parameters(parameters)
    print(f"density_transistors = {transistors:.6f}")
    print(f"density_model = {model:.6f}")
    print(f"density_diff = {abs(model - transistors):.6f}")


def decisions(time, clock, bit, cycles):
    """The loop's first decisions on transistors, counted from the first clock period as the model counts them.

    The bit is read 50 ns after each rise of p2. The rise in the supply ramp, before the clock starts, is left out,
    and so is the first period's reading, which is the latch's power-up state: the first decision is taken at the
    end of the first p2."""
    bits, moments = dsm_measure.sample_bits(time, clock, bit, 0.6, 50e-9)
    chosen = bits[moments > FIRST_CLOCK][1:cycles + 1]
    if chosen.size != cycles:
        raise BenchError(f"the transistor run gave {chosen.size} of {cycles} bits")
    return chosen


def sweep_bench(arguments):
    """The sndr bench's conversion at each reference source resistance, the block decks run once."""
    resistances = (0, 10, 20, 50, 100, 200, 500, 1000)
    run = Run()
    parameters = run.parameters(offset_from_integrator=False)
    cycles = arguments.cycles
    tone_bin, plusargs = tone_conversion(arguments, "sweep_bits.txt")
    # one noise seed for every resistance, so that the references alone tell the runs apart
    results = []
    for resistance in resistances:
        parameter_file(parameters, run.folder / "model_parameters.svh", R_REF=float(resistance), SEED=arguments.seed)
        run_model(run.folder, "tb/model_conversion_tb.sv", ["rtl/modulator_model.sv"], plusargs, "model_conversion_tb")
        bits = read_bits(run.folder / "sweep_bits.txt")
        if bits.size != cycles:
            raise BenchError(f"the model wrote {bits.size} bits at {resistance} ohm, expected {cycles}")
        results.append((resistance, sndr_db(bits, tone_bin, band_bin(cycles))))
    lines = ["r_ref_ohm,sndr_db"] + [f"{resistance},{value:.3f}" for resistance, value in results]
    (run.folder / "sndr_sweep.csv").write_text("\n".join(lines) + "\n")
    print_parameters(parameters)
    for resistance, value in results:
        print(f"sndr_db_r{resistance} = {value:.3f}")


def residual_offset(offset, steps, code):
    """Offset at the modulator input left at a trim code, from the offset at code 16 and the five bit steps."""
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside the trim")
    shift = sum(steps[bit] for bit in range(4) if code >> bit & 1)
    if not code >> 4 & 1:
        shift -= steps[4]
    return offset + shift


def print_parameters(parameters):
    for name, value in parameters.items():
        if not name.startswith("_"):
            print(f"model_{name.lower()} = {value:.6g}")


def noise_seed():
    """One noise seed for each mismatch sample, and 1 where signoff runs no samples."""
    sample = os.environ.get("SIGNOFF_SEED", "")
    return int(sample) if sample.isdigit() else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sndr", "cal", "agree", "sweep", "level"])
    parser.add_argument("--cycles", type=int, default=262144, help="sndr: cycles in the spectrum")
    parser.add_argument("--skip", type=int, default=1024, help="sndr: start cycles left out")
    parser.add_argument("--tone", type=float, default=2441.40625, help="sndr: tone frequency, Hz")
    parser.add_argument("--level", type=float, default=-2.0, help="sndr: tone level, dBFS")
    parser.add_argument("--r-ref", type=float, default=20.0, help="sndr: reference source resistance, ohm")
    parser.add_argument("--seed", type=int, default=noise_seed(), help="the noise draws' seed")
    parser.add_argument("--seeds", type=int, default=8, help="sndr: noise seeds pooled")
    parser.add_argument("--limit", type=int, default=60000, help="cal: cycles allowed for the calibration")
    arguments = parser.parse_args(argv)
    try:
        {"sndr": sndr_bench, "cal": cal_bench, "agree": agree_bench, "sweep": sweep_bench,
         "level": level_bench}[arguments.bench](arguments)
    except (BenchError, dsm_measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
