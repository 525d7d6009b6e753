# ==============================================================================================================
# rf: raw files and the LNA's RF figures
# ==============================================================================================================
"""RF figures from ngspice raw files; each function raises on what it cannot measure, never returns a pass."""
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

T0 = 290.0                                # K, the noise figure's source temperature (IEEE)


# ---------------------------------------------------------------- errors and plots

class RawFileError(ValueError):
    """The raw file is not a complete, well-formed ngspice raw file."""


class MeasurementError(ValueError):
    """The data cannot give the asked figure (missing vector, negative density, window outside the data...)."""


@dataclass
class Plot:
    """One plot of a raw file: its vectors by lower-case name, in file order; the first one is the scale."""
    title: str
    name: str
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return next(iter(self.vectors))

    def __getitem__(self, name):
        if name not in self.vectors:
            raise MeasurementError(f"no vector {name!r} in plot {self.name!r}; it has {sorted(self.vectors)}")
        return self.vectors[name]


# ---------------------------------------------------------------- raw files

HEADER_KEYS = ("title", "date", "command", "option", "plotname", "flags", "no. variables", "no. points",
               "dimensions")


def read_raw(path):
    """All plots of an ngspice raw file (binary or ascii, one plot after another).

    Binary data are little-endian float64, point after point, each variable one value (real) or two (complex).
    A name that occurs twice in one plot (the PSP noise sources have two 'flicker') keeps its first spelling
    and gets '#2', '#3'... on the later ones.
    """
    data = Path(path).read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty file")
    plots, pos = [], 0
    while pos < len(data):
        plot, pos = _read_plot(data, pos, path)
        plots.append(plot)
        while data[pos:pos + 1] in (b"\n", b"\r"):   # blank lines between ascii plots
            pos += 1
    return plots


def _line(data, pos, path):
    end = data.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{path}: file cut short at byte {pos}")
    try:
        return data[pos:end].decode("utf-8").rstrip("\r"), end + 1
    except UnicodeDecodeError as err:
        raise RawFileError(f"{path}: garbled header at byte {pos}") from err


def _read_plot(data, pos, path):
    head = {}
    while True:
        text, pos = _line(data, pos, path)
        key, sep, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables" and sep:
            break
        if not sep or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unexpected header line {text!r}")
        head[key] = value.strip()
    for key in ("title", "plotname", "flags", "no. variables", "no. points"):
        if key not in head:
            raise RawFileError(f"{path}: header has no {key!r}")
    try:
        nvars, npoints = int(head["no. variables"]), int(head["no. points"])
    except ValueError as err:
        raise RawFileError(f"{path}: bad variable or point count") from err
    flags = head["flags"].lower().split()
    if nvars < 1 or npoints < 1 or len({"real", "complex"} & set(flags)) != 1 \
            or not set(flags) <= {"real", "complex", "padded", "unpadded"}:
        raise RawFileError(f"{path}: bad header: {nvars} variables, {npoints} points, flags {flags}")
    is_complex = "complex" in flags

    names = []
    for i in range(nvars):
        text, pos = _line(data, pos, path)
        cols = text.split()
        if len(cols) < 3 or cols[0] != str(i):
            raise RawFileError(f"{path}: bad variable line {text!r}")
        base = name = cols[1].lower()
        for n in range(2, nvars + 2):
            if name not in names:
                break
            name = f"{base}#{n}"
        names.append(name)

    text, pos = _line(data, pos, path)
    width = 2 if is_complex else 1
    if text.strip() == "Binary:":
        size = 8 * npoints * nvars * width
        if pos + size > len(data):
            raise RawFileError(f"{path}: binary data cut short ({len(data) - pos} of {size} bytes)")
        table = np.frombuffer(data, "<f8", npoints * nvars * width, pos).reshape(npoints, nvars, width)
        pos += size
    elif text.strip() == "Values:":
        table, pos = _read_ascii(data, pos, npoints, nvars, width, path)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {text!r}")
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: non-finite number in plot {head['plotname']!r}")
    rest = data[pos:pos + 64].lstrip(b"\r\n")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: trailing garbage at byte {pos}")

    values = table[..., 0] + 1j * table[..., 1] if is_complex else table[..., 0]
    vectors = {name: values[:, i].copy() for i, name in enumerate(names)}
    return Plot(head["title"], head["plotname"], vectors), pos


def _read_ascii(data, pos, npoints, nvars, width, path):
    """Ascii values: ' index<TAB>value' then nvars-1 lines '<TAB>value'; complex values are 're,im'."""
    table = np.empty((npoints, nvars, width))
    for p in range(npoints):
        for i in range(nvars):
            text, pos = _line(data, pos, path)
            while p > 0 and i == 0 and not text.strip():
                text, pos = _line(data, pos, path)
            cols = text.split()
            if i == 0:
                if len(cols) != 2 or cols[0] != str(p):
                    raise RawFileError(f"{path}: point {p}: bad line {text!r}")
                cols = cols[1:]
            if len(cols) != 1:
                raise RawFileError(f"{path}: point {p}: bad line {text!r}")
            parts = cols[0].split(",")
            if len(parts) != width:
                raise RawFileError(f"{path}: point {p}: expected {width} numbers in {text!r}")
            try:
                table[p, i] = [float(x) for x in parts]
            except ValueError as err:
                raise RawFileError(f"{path}: point {p}: not a number: {text!r}") from err
    return table, pos


def plot(plots, name_substring):
    """The one plot whose plotname contains name_substring (case-insensitive); raise if none or several."""
    found = [p for p in plots if name_substring.lower() in p.name.lower()]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} plots named like {name_substring!r} in {[p.name for p in plots]}")
    return found[0]


def worst(values, sense):
    """The worst of values: the largest for sense 'max' (e.g. NF), the smallest for 'min' (e.g. gain, mu)."""
    values = np.asarray(values, dtype=float).ravel()
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"cannot pick a worst of {values}")
    return float(values.max() if sense == "max" else values.min())


def frequency(ac_or_noise_plot):
    """The frequency scale of an AC or noise plot (real, Hz)."""
    if ac_or_noise_plot.scale != "frequency":
        raise MeasurementError(f"plot {ac_or_noise_plot.name!r} has scale {ac_or_noise_plot.scale!r}")
    return ac_or_noise_plot["frequency"].real


# ---------------------------------------------------------------- noise

SOURCES = ("onoise_rsp", "onoise_rsn")    # the two 50 ohm resistors of the differential source


def _densities(noise_plot, names):
    """Output noise power densities (V^2/Hz) from ngspice's V/sqrt(Hz) vectors; raise on a negative one."""
    out = []
    for name in names:
        v = np.asarray(noise_plot[name])
        if np.iscomplexobj(v) or np.any(v < 0):
            raise MeasurementError(f"{name}: negative or complex noise density, not a V/sqrt(Hz) spectrum")
        out.append(v ** 2)
    return out


def _source_at_t0(noise_plot, source_vectors, temp_c):
    """(N_tot, N_src, N_src * T0/T): total and source output noise, the source rescaled from T to T0."""
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise MeasurementError(f"temperature {temp_c} C is not above 0 K")
    n_tot, *n_srcs = _densities(noise_plot, ("onoise_spectrum",) + tuple(source_vectors))
    n_src = sum(n_srcs)
    if np.any(n_src <= 0) or np.any(n_src > n_tot * (1 + 1e-9)):
        raise MeasurementError("source noise is zero or larger than the total output noise")
    return n_tot, n_src, n_src * T0 / kelvin


def noise_figure_db(noise_plot, source_vectors=SOURCES, *, temp_c):
    """(freq, NF in dB) of a .noise plot run at temp_c with pts_per_summary=1 (per-element vectors).

    The source resistors sit at T = temp_c + 273.15 in the simulation, but NF counts the source at T0 = 290 K:
        F = (N_tot - N_src + N_src*T0/T) / (N_src*T0/T)
    with N the output noise power densities (squares of ngspice's V/sqrt(Hz) vectors).
    """
    n_tot, n_src, n_src0 = _source_at_t0(noise_plot, source_vectors, temp_c)
    f = (n_tot - n_src + n_src0) / n_src0
    return frequency(noise_plot), 10 * np.log10(f)


def noise_shares(noise_plot, source_vectors=SOURCES):
    """Each element's share of F - 1 (fractions that sum to 1 at each frequency): N_e / (N_tot - N_src).

    Elements are the top-level 'onoise_<element>' vectors; '<element>_<part>' vectors (thermal, flicker, ...)
    are parts of '<element>' and not counted again. Raise if the elements do not add up to the total.
    Returns {element name: array over frequency}, sources left out.
    """
    names = [n for n in noise_plot.vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    tops = [n for n in names if not any(n.startswith(m + "_") for m in names if m != n)]
    for s in source_vectors:
        if s not in tops:
            raise MeasurementError(f"no source vector {s!r} among {tops}")
    n_tot, *n_el = _densities(noise_plot, ["onoise_spectrum"] + tops)
    if not np.allclose(sum(n_el), n_tot, rtol=1e-4, atol=0):
        raise MeasurementError("element noise vectors do not add up to onoise_spectrum")
    excess = n_tot - sum(n for name, n in zip(tops, n_el) if name in source_vectors)
    if np.any(excess <= 0):
        raise MeasurementError("no noise beyond the source: F - 1 is zero")
    return {name.removeprefix("onoise_"): n / excess for name, n in zip(tops, n_el) if name not in source_vectors}


# ---------------------------------------------------------------- gain, match, stability

def gain_db(ac_plot, outp="v(outp)", outn="v(outn)", emf=1.0):
    """Transducer gain into the load, dB: 20 log10(|v(outp) - v(outn)| / (emf/2)); emf/2 is the matched input."""
    return 20 * np.log10(np.abs(ac_plot[outp] - ac_plot[outn]) / (emf / 2))


def zin(ac_plot, inp="v(inp)", inn="v(inn)", source_current="i(vsrc)"):
    """Differential input impedance v(inp, inn) / (-i(vsrc)): ngspice's source current flows into its + node."""
    return (ac_plot[inp] - ac_plot[inn]) / -ac_plot[source_current]


def s11_db(z, z0=100.0):
    """Input reflection, dB: 20 log10 |Gamma|, Gamma = (z - z0) / (z + z0) by scikit-rf (zl_2_Gamma0). A NaN stays
    NaN: skrf's complex_2_db would give it -100 dB, a perfect match."""
    gamma = skrf.tlineFunctions.zl_2_Gamma0(z0, z).reshape(np.shape(z))
    return 20 * np.log10(np.abs(gamma))


def z_from_runs(run1, run2, port1=("v(inp)", "v(inn)"), port2=("v(outp)", "v(outn)"), current=1.0):
    """(N, 2, 2) Z-parameters from two AC plots: a differential AC current `current` into port 1 (run1), then
    into port 2 (run2): Z_ij = v(port i) / I(port j)."""
    def v(run, port):
        return run[port[0]] - run[port[1]]
    z = [[v(run1, port1), v(run2, port1)], [v(run1, port2), v(run2, port2)]]
    return np.moveaxis(np.array(z, dtype=complex), -1, 0) / current


def _two_port(z):
    z = np.asarray(z, dtype=complex)
    if z.ndim != 3 or z.shape[1:] != (2, 2):
        raise ValueError(f"Z must have shape (N, 2, 2), not {z.shape}")
    return z


def _real_z0(z0):
    if not (np.isscalar(z0) and np.isreal(z0) and float(np.real(z0)) > 0):
        raise ValueError(f"z0 must be one real positive impedance, not {z0!r}")
    return float(np.real(z0))


def z_to_s(z, z0=100.0):
    """S of (N, 2, 2) Z-parameters, the same real z0 at both ports: scikit-rf's z2s, where the power-wave and
    pseudo-wave definitions agree, S = (Z - z0 I)(Z + z0 I)^-1."""
    return skrf.network.z2s(_two_port(z), _real_z0(z0), s_def="power")


def network(freq, z, z0=100.0, name=None):
    """skrf.Network of (N, 2, 2) Z-parameters at freq (Hz, increasing), z0 at both ports."""
    freq, z = np.asarray(freq, dtype=float), _two_port(z)
    if freq.ndim != 1 or len(freq) != len(z) or len(freq) < 1:
        raise MeasurementError(f"{len(freq)} frequencies for {len(z)} Z matrices")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z)) and freq[0] > 0 and np.all(np.diff(freq) > 0)):
        raise MeasurementError("frequencies must be positive and increasing, Z finite")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), z=z, z0=_real_z0(z0), name=name,
                        s_def="power")


def mu_from_z(z, z0=100.0):
    """Edwards-Sinsky stability factor seen from port 1 (unconditionally stable iff mu > 1):
        mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|),  Delta = S11 S22 - S12 S21.
    S from z_to_s (scikit-rf); mu by hand: scikit-rf 2.3.0 gives Rollett's K (Network.stability), not mu."""
    s = z_to_s(z, z0)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    if not np.all(np.isfinite(mu)):
        raise MeasurementError("mu is not finite")
    return mu


# ---------------------------------------------------------------- transient tones

def _window(t, v, t_start, t_end, f_max):
    """v resampled by a cubic spline (through the points of the window and its two neighbours) on a uniform grid
    over [t_start, t_end), end excluded, 64 points per period of f_max. Raise if the window is not inside the
    data or a time step in it is longer than an eighth of a period of f_max."""
    t, v = np.asarray(t, dtype=float).real, np.asarray(v).real.astype(float)
    if t.shape != v.shape or t.ndim != 1 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasurementError("time and value must be finite vectors of one length")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not increasing")
    span = t_end - t_start
    slack = 1e-9 * span
    if not span > 0 or t_start < t[0] - slack or t_end > t[-1] + slack:
        raise MeasurementError(f"window [{t_start:g}, {t_end:g}] s is not inside the data [{t[0]:g}, {t[-1]:g}] s")
    i0 = max(np.searchsorted(t, t_start + slack, "right") - 1, 0)   # last point at or before t_start
    i1 = np.searchsorted(t, t_end - slack, "left") + 1                # first point at or after t_end
    t, v = t[i0:i1], v[i0:i1]
    period = 1 / f_max
    if np.max(np.diff(t)) > period / 8:
        raise MeasurementError(f"a time step of {np.max(np.diff(t)):g} s: under 8 points per period of {f_max:g} Hz")
    n = int(math.ceil(64 * span / period))
    grid = t_start + span * np.arange(n) / n
    return CubicSpline(t, v)(grid)


def _amplitudes(samples, cycles):
    """Amplitude of the tones that make whole numbers `cycles` of periods in the window (DFT bins)."""
    spectrum = np.fft.rfft(samples) / len(samples)
    return [2 * abs(spectrum[int(c)]) for c in cycles]


def _whole(x, what):
    k = round(x)
    if k < 1 or abs(x - k) > 1e-6 * max(1, k):
        raise MeasurementError(f"{what} is {x:.9g} periods in the window, not a whole number")
    return k


def tone_amplitude(t, v, f, t_end, cycles=20):
    """Peak amplitude of the tone at f over the `cycles` periods that end at t_end, on the transient's
    non-uniform points (resampled uniformly by a cubic spline, then one DFT bin)."""
    samples = _window(t, v, t_end - cycles / f, t_end, f)
    return _amplitudes(samples, [_whole(cycles, "the tone")])[0]


def iip3_dbm(t, v, f1, f2, t_start, t_end, pin_dbm):
    """Two-tone input IP3, dBm, from the output v over [t_start, t_end], a whole number of beat periods 1/|f2-f1|
    with f1 and f2 whole numbers of periods in it; pin_dbm is the available power of one input tone.

    Each side: IIP3 = Pin + (P_fund - P_im3) / 2, with 2f1-f2 against f1 and 2f2-f1 against f2; the worst
    (lowest) side is returned as (iip3_dbm, {'f1', 'f2', '2f1-f2', '2f2-f1': peak amplitude}).
    """
    span = t_end - t_start
    _whole(span * abs(f2 - f1), "the beat")
    tones = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    cycles = [_whole(span * f, name) for name, f in tones.items()]
    samples = _window(t, v, t_start, t_end, max(tones.values()))
    amp = dict(zip(tones, _amplitudes(samples, cycles)))
    if min(amp.values()) <= 0:
        raise MeasurementError(f"a tone has no amplitude: {amp}")
    sides = [pin_dbm + 20 * math.log10(amp[fund] / amp[im3]) / 2
             for fund, im3 in (("f1", "2f1-f2"), ("f2", "2f2-f1"))]
    return worst(sides, "min"), amp
