import math
from pathlib import Path

import numpy as np
import scipy.optimize
import skrf

IMPEDANCE = 50.0
DELAY = 100e-12
LENGTH = 16e-3
LOSS_FREQUENCY = 8e9
LOSS_DB = 4.0
DIELECTRIC_LOSS_DB = 0.5
DC_RESISTANCE = 1.5
SECTIONS = 28
RL_BRANCHES = 3
RC_BRANCHES = 2

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "benches" / "parts" / "channel.spice"
LOSS_PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

NEPER_DB = 20.0 / math.log(10.0)


def loss_tangent():
    return DIELECTRIC_LOSS_DB / (NEPER_DB * math.pi * LOSS_FREQUENCY * DELAY)


def capacitance():
    return DELAY / IMPEDANCE / LENGTH


def skin_resistance(skin):
    return np.sqrt(LOSS_FREQUENCY) * skin


def external_inductance(skin):
    # the skin term brings its own internal inductance, so the outer part is
    # cut to keep the trace at 50 ohm and 100 ps at the loss frequency
    omega = 2 * math.pi * LOSS_FREQUENCY
    return IMPEDANCE * DELAY / LENGTH - skin_resistance(skin) / omega


def trace_rlgc(frequency, skin=None):
    """per-metre r, l, g, c; l includes the internal inductance of the skin term"""
    if skin is None:
        skin = skin_coefficient()
    frequency = np.asarray(frequency, dtype=float)
    skin_part = skin * np.sqrt(frequency)
    omega = 2 * np.pi * frequency
    internal = np.divide(skin_part, omega, out=np.zeros_like(omega), where=omega > 0)
    resistance = DC_RESISTANCE / LENGTH + skin_part
    inductance = external_inductance(skin) + internal
    conductance = omega * capacitance() * loss_tangent()
    return resistance, inductance, conductance, np.full_like(omega, capacitance())


def trace_series_shunt(frequency, skin=None):
    resistance, inductance, conductance, capacity = trace_rlgc(frequency, skin)
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = (resistance + omega * inductance) * LENGTH
    shunt = (conductance + omega * capacity) * LENGTH
    return series, shunt


def line_abcd(series, shunt):
    impedance = np.sqrt(series / shunt)
    propagation = np.sqrt(series * shunt)
    abcd = np.empty(series.shape + (2, 2), dtype=complex)
    abcd[:, 0, 0] = np.cosh(propagation)
    abcd[:, 0, 1] = impedance * np.sinh(propagation)
    abcd[:, 1, 0] = np.sinh(propagation) / impedance
    abcd[:, 1, 1] = np.cosh(propagation)
    return abcd


def trace_s21(frequency, skin):
    series, shunt = trace_series_shunt(frequency, skin)
    abcd = line_abcd(series, shunt)
    return skrf.network.a2s(abcd, IMPEDANCE)[:, 1, 0]


def skin_coefficient():
    """ohm per metre per root hertz"""
    frequency = np.array([LOSS_FREQUENCY])

    def excess(skin):
        return -20 * np.log10(abs(trace_s21(frequency, skin)[0])) - LOSS_DB

    return scipy.optimize.brentq(excess, 1e-3, 1.0)


def series_branches(frequency, values):
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = values["r0"] + omega * values["l0"]
    for resistance, inductance in values["rl"]:
        impedance = impedance + resistance * omega * inductance / (resistance + omega * inductance)
    return impedance


def shunt_branches(frequency, values):
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = omega * values["c0"]
    for resistance, capacity in values["rc"]:
        admittance = admittance + omega * capacity / (1 + omega * resistance * capacity)
    return admittance


def corner_fit(design, starts):
    def error(log_corner):
        matrix, wanted = design(np.exp(log_corner))
        sizes, _ = scipy.optimize.nnls(matrix, wanted)
        return matrix @ sizes - wanted

    best = min((scipy.optimize.least_squares(error, np.log(start)) for start in starts),
               key=lambda fit: fit.cost)
    corner = np.exp(best.x)
    matrix, wanted = design(corner)
    sizes, _ = scipy.optimize.nnls(matrix, wanted)
    return corner, sizes


def skin_branches(skin):
    frequency = np.geomspace(50e6, 30e9, 150)
    series, _ = trace_series_shunt(frequency, skin)
    omega = 2 * np.pi * frequency
    weight = np.concatenate([1 / series.real, 1 / series.real])

    def design(corner):
        ratio = frequency[:, None] / corner[None, :]
        real = np.hstack([ratio**2 / (1 + ratio**2), np.zeros((len(frequency), 1))])
        imaginary = np.hstack([ratio / (1 + ratio**2), omega[:, None]])
        matrix = np.vstack([real, imaginary]) * weight[:, None]
        wanted = np.concatenate([series.real - DC_RESISTANCE, series.imag]) * weight
        return matrix, wanted

    starts = [np.geomspace(low, high, RL_BRANCHES) for low in (30e6, 100e6, 300e6) for high in (10e9, 30e9, 100e9)]
    corner, sizes = corner_fit(design, starts)
    rl = [(r, r / (2 * math.pi * f)) for r, f in zip(sizes[:-1], corner)]
    return sizes[-1], rl


def dielectric_branches(skin):
    frequency = np.geomspace(300e6, 30e9, 120)
    _, shunt = trace_series_shunt(frequency, skin)
    omega = 2 * np.pi * frequency

    def design(corner):
        constant = 1 / (2 * np.pi * corner)
        admittance = 1j * omega[:, None] / (1 + 1j * omega[:, None] * constant[None, :])
        admittance = np.hstack([admittance, 1j * omega[:, None]])
        matrix = np.vstack([admittance.real / shunt.real[:, None], admittance.imag / shunt.imag[:, None]])
        return matrix, np.ones(2 * len(frequency))

    starts = [np.geomspace(low, high, RC_BRANCHES) for low in (300e6, 1e9, 3e9) for high in (10e9, 30e9, 100e9)]
    corner, sizes = corner_fit(design, starts)
    rc = [(1 / (2 * math.pi * f * c), c) for c, f in zip(sizes[:-1], corner)]
    return sizes[-1], rc


def ladder_values():
    skin = skin_coefficient()
    inductance, rl = skin_branches(skin)
    capacity, rc = dielectric_branches(skin)

    def section(scale):
        return {
            "r0": DC_RESISTANCE / SECTIONS,
            "l0": inductance / SECTIONS,
            "rl": [(scale * r / SECTIONS, scale * l / SECTIONS) for r, l in rl],
            "c0": capacity / SECTIONS,
            "rc": [(r * SECTIONS, c / SECTIONS) for r, c in rc],
        }

    # the ripple of three branches leaves the ladder 0.07 db off at the
    # loss frequency, so the skin branches are scaled together onto it
    def excess(scale):
        network = ladder_network([LOSS_FREQUENCY], section(scale))
        return -network.s_db[0, 1, 0] - LOSS_DB

    return section(scipy.optimize.brentq(excess, 0.7, 1.3))


def ladder_network(frequency, section=None):
    if section is None:
        section = ladder_values()
    frequency = np.asarray(frequency, dtype=float)
    series = series_branches(frequency, section)
    shunt = shunt_branches(frequency, section)
    count = len(frequency)

    half_shunt = np.zeros((count, 2, 2), dtype=complex)
    half_shunt[:, 0, 0] = half_shunt[:, 1, 1] = 1
    half_shunt[:, 1, 0] = shunt / 2
    series_arm = np.zeros((count, 2, 2), dtype=complex)
    series_arm[:, 0, 0] = series_arm[:, 1, 1] = 1
    series_arm[:, 0, 1] = series

    cell = half_shunt @ series_arm @ half_shunt
    abcd = np.linalg.matrix_power(cell, SECTIONS)
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
        s=skrf.network.a2s(abcd, IMPEDANCE),
        z0=IMPEDANCE,
        name="channel",
    )


def pulse_spectrum(frequency, width, rise, start):
    # width at half height, linear edges
    frequency = np.asarray(frequency, dtype=float)
    centre = start + rise / 2 + width / 2
    return width * np.sinc(frequency * width) * np.sinc(frequency * rise) * np.exp(-2j * np.pi * frequency * centre)


def pulse_response(network, width=62.5e-12, rise=20e-12, start=20e-12, step=1e-12):
    """far-end voltage for a 1 v source pulse, 50 ohm source and load"""
    if network.frequency.f[0] > 0:
        network = network.extrapolate_to_dc(kind="linear")
    frequency = network.frequency.f
    spacing = frequency[1] - frequency[0]
    if not np.allclose(np.diff(frequency), spacing, rtol=1e-6):
        raise ValueError("pulse response needs a uniform frequency grid")

    # zero padding past the last point only refines the time grid
    points = int(round(1 / (step * spacing)))
    spectrum = network.s[:, 1, 0] / 2 * pulse_spectrum(frequency, width, rise, start)
    voltage = np.fft.irfft(spectrum, n=points) * points * spacing
    time = np.arange(points) / (points * spacing)
    return time, voltage


def spice_number(value):
    return f"{value:.6g}"


def channel_netlist(section=None):
    if section is None:
        section = ladder_values()
    lines = [
        "* generated by python3 -m suilo.model.channel",
        "",
        "* series arm: outer l, parallel r-l skin branches, dc r",
        ".subckt channel_series a b",
        f"l0 a s0 {spice_number(section['l0'])}",
    ]
    node = "s0"
    for index, (resistance, inductance) in enumerate(section["rl"], start=1):
        following = f"s{index}"
        lines.append(f"r{index} {node} {following} {spice_number(resistance)}")
        lines.append(f"l{index} {node} {following} {spice_number(inductance)}")
        node = following
    lines.append(f"r0 {node} b {spice_number(section['r0'])}")
    lines.append(".ends channel_series")

    for name, scale in (("channel_shunt", 1.0), ("channel_shunt_half", 0.5)):
        lines += [
            "",
            f"* shunt arm{', half' if scale < 1 else ''}: outer c, series r-c dielectric branches",
            f".subckt {name} a gnd",
            f"c0 a gnd {spice_number(scale * section['c0'])}",
        ]
        for index, (resistance, capacity) in enumerate(section["rc"], start=1):
            lines.append(f"r{index} a d{index} {spice_number(resistance / scale)}")
            lines.append(f"c{index} d{index} gnd {spice_number(scale * capacity)}")
        lines.append(f".ends {name}")

    lines += [
        "",
        f"* {SECTIONS} pi sections, 50 ohm, {DELAY * 1e12:.0f} ps; {LOSS_DB:g} db at {LOSS_FREQUENCY / 1e9:g} ghz,"
        f" {LOSS_DB - DIELECTRIC_LOSS_DB:g} db of it conductor and {DIELECTRIC_LOSS_DB:g} db dielectric",
        ".subckt channel near far gnd",
        "xshunt0 near gnd channel_shunt_half",
    ]
    for index in range(1, SECTIONS + 1):
        left = "near" if index == 1 else f"n{index - 1}"
        right = "far" if index == SECTIONS else f"n{index}"
        lines.append(f"xseries{index} {left} {right} channel_series")
        shunt = "channel_shunt_half" if index == SECTIONS else "channel_shunt"
        lines.append(f"xshunt{index} {right} gnd {shunt}")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def write_loss_plot(path, section=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(0, 20e9, 801)
    loss = -ladder_network(frequency, section).s_db[:, 1, 0]
    target = -20 * np.log10(np.abs(trace_s21(frequency[1:], skin_coefficient())))
    marked = -20 * np.log10(abs(ladder_network([LOSS_FREQUENCY], section).s[0, 1, 0]))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency[1:] / 1e9, target, color="0.6", linewidth=1.2, linestyle="--", label="distributed trace")
    axes.plot(frequency / 1e9, loss, color="tab:blue", linewidth=1.5, label=f"{SECTIONS}-section ladder")
    axes.plot([LOSS_FREQUENCY / 1e9], [marked], "o", color="tab:red")
    axes.annotate(f"{marked:.2f} dB at {LOSS_FREQUENCY / 1e9:g} GHz", (LOSS_FREQUENCY / 1e9, marked),
                  xytext=(10, -18), textcoords="offset points", color="tab:red")
    axes.legend(loc="upper right", frameon=False)
    axes.set_xlim(0, 20)
    axes.set_ylim(math.ceil(loss.max() + 0.5), 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("package channel, 50 Ohm, 100 ps")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    section = ladder_values()
    NETLIST.write_text(channel_netlist(section))
    LOSS_PLOT.parent.mkdir(parents=True, exist_ok=True)
    write_loss_plot(LOSS_PLOT, section)


if __name__ == "__main__":
    main()
