# ---------------------------------------------------------------------------
# model.py  Behavioural model of the dynamic zoom modulator
# ---------------------------------------------------------------------------
"""Period-by-period model of the converter.

Period n starts at the rising clock edge. comp_fine decides bs[n] from int2's
output, which holds I2[n] + b y1[n]. The SAR converts the input sampled as
phi2 falls into K[n], the logic clamps it to 1..29 and applies
n = K - 1 + 3 bs units, rotated by data-weighted averaging. In phi1 Csam2
dumps y1[n] into int2 and the DAC units track the input, which the modulator
holds at the fall of phi1e, in effect a few ns earlier because OTA1 lags the
tracking current through the CDS short. In phi2 int1 integrates the residue:

    I2[n+1] = p2 I2[n] + g2 y1[n]
    y1[n+1] = p1 y1[n] + g1 (u[n] - V(n))

p and g carry the finite OTA gain of an SC integrator with a parasitic
capacitance on its summing node, and y1 also loses what OTA1 has not
settled by the end of phi2 (slewing, then one pole). OTA1's gain is taken
from its curve over the differential output, measured with the SC CMFB's
steady state, so the CMFB's common-mode error sets where the curve lies
and how far the output swings before it is clipped.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
UNITS = 31
CLOCK_HZ = 2e6
PERIOD = 1.0 / CLOCK_HZ
OSR = 1000
BAND_HZ = CLOCK_HZ / (2 * OSR)

# Sampling instants after the rising edge, and the time each phase leaves
# an integrator to settle (architecture timing: phi2 falls at 3 ns, phi1e
# falls at 251 ns, phi2 runs from 258 ns to the next edge).
SAR_SAMPLE = 3e-9
MOD_SAMPLE = 251e-9
PHASE = 240e-9

# One sky130_fd_pr__cap_mim_m3_1 instance varies by 2.8 % over sqrt(w x l in
# um2) at one sigma in the MC_MM_SWITCH term of czero (libs.tech/ngspice), and
# its m copies share that draw. The continuous models in libs.tech/combined,
# which the benches load, give 0.47 % (sw_mm_cmim). The larger figure is
# taken, so that the case without DWA is not flattered. The edge bias m3_dw
# (-0.025 um) is left out.
MIM_MISMATCH = 0.028

# bs moves the DAC by three units (n = K - 1 + 3 bs)
FINE_STEP_UNITS = 3

# SAR comparator and sampling noise, 0.05 LSB at 3.5 sigma
SAR_NOISE_LSB = 0.05 / 3.5


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
@dataclass
class Parameters:
    """Circuit figures at one corner, in SI units, differential where it applies."""

    vref: float                     # VREFP - VREFN
    temp_c: float
    cs: float                       # 31 DAC units, one side
    cint1: float
    cp1: float                      # summing node, one side
    csam2: float
    cadd2: float
    cint2: float
    unit_matching_area_um2: float   # area that draws one DAC unit's mismatch, one side
    ota1_gain: tuple                # (differential output, gain) pairs
    ota1_tau: float
    ota1_slew: float
    ota1_noise_white: float         # input-referred, V/rtHz
    ota1_noise_1khz: float
    ota1_held_phase1: float         # summing nodes' white noise at the end of phi1, V rms
    ota1_held_phase2: float         # and at the end of phi2
    ota1_track: float               # summing nodes' offset in phi1 over the input's slope, s
    dac_lag: float                  # bottom plates' delay behind the input in phi1, s
    ota2_gain: float                # V/V
    ota2_tau: float
    ota2_slew: float
    ota2_swing: float = 0.6         # range over which OTA2's gain was measured
    sar_offset: float = 0.0
    seed: int = 1
    noise: bool = True
    mismatch: bool = True
    dwa: bool = True

    @property
    def a1(self):
        return self.cs / self.cint1

    @property
    def a2(self):
        return self.csam2 / self.cint2

    @property
    def b(self):
        return self.cadd2 / self.cint2

    @property
    def beta1(self):
        """Feedback factor of OTA1 in phi2."""
        return self.cint1 / (self.cint1 + self.cs + self.cp1)

    @property
    def unit_sigma(self):
        """Relative error of one DAC unit in the differential level (two capacitors)."""
        return MIM_MISMATCH / math.sqrt(self.unit_matching_area_um2) / math.sqrt(2.0)

    @property
    def input_delay(self):
        """How much earlier than phi1e's fall the modulator effectively holds the input.

        In phi1 OTA1 carries the DAC's tracking current through the CDS
        short, so the summing nodes stand off their rest by ota1_track times
        the input's slope when phi1e falls. That offset returns through
        Cs + Cp in phi2, as the input of ota1_track (1 + Cp/Cs) earlier would.
        The bottom plates trail the input by dac_lag on top of that.
        """
        return self.dac_lag + self.ota1_track * (1.0 + self.cp1 / self.cs)

    @property
    def ota1_swing(self):
        """Largest differential output at which OTA1's gain was measured."""
        return float(np.max(np.abs(np.asarray(self.ota1_gain, dtype=float)[:, 0])))


def parameters(figures, vref, **options):
    """Parameters from the block simulations' figures (zoomadc.blocks.characterise)."""
    try:
        curve = tuple((float(v), float(g)) for v, g in figures["ota1_gain_curve"])
        values = dict(
            vref=vref, temp_c=figures["temp_c"], cs=figures["cs_f"], cint1=figures["cint1_f"],
            cp1=figures["ota1_input_cap_f"], csam2=figures["csam2_f"], cadd2=figures["cadd2_f"],
            cint2=figures["cint2_f"], unit_matching_area_um2=figures["unit_matching_area_um2"], ota1_gain=curve,
            ota1_tau=figures["ota1_tau_s"], ota1_slew=figures["ota1_slew_v_per_s"],
            ota1_noise_white=figures["ota1_noise_white_v_rthz"],
            ota1_noise_1khz=figures["ota1_noise_1khz_v_rthz"], ota1_held_phase1=figures["ota1_sampled_phase1_v"],
            ota1_held_phase2=figures["ota1_sampled_phase2_v"], ota1_track=figures["ota1_track_s"],
            dac_lag=figures["dac_bottom_lag_s"],
            ota2_gain=10 ** (figures["ota2_gain_db"] / 20),
            ota2_tau=figures["ota2_tau_s"], ota2_slew=figures["ota2_slew_v_per_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"block figures unusable: {error}") from None
    values.update(options)
    params = Parameters(**values)
    check(params)
    return params


def check(params):
    scalars = [params.vref, params.cs, params.cint1, params.csam2, params.cadd2, params.cint2,
               params.unit_matching_area_um2, params.ota1_tau, params.ota1_slew, params.ota1_noise_white,
               params.ota1_noise_1khz, params.ota1_held_phase1, params.ota1_held_phase2, params.ota2_gain,
               params.ota2_tau, params.ota2_slew]
    if not all(math.isfinite(x) and x > 0 for x in scalars) or params.cp1 < 0:
        raise ModelError("a circuit figure is missing, negative or not finite")
    for lag in (params.ota1_track, params.dac_lag):
        if not (math.isfinite(lag) and 0 <= lag < PHASE):
            raise ModelError("a tracking lag in phi1 is negative, not finite or longer than a phase")
    curve = np.asarray(params.ota1_gain, dtype=float)
    if curve.ndim != 2 or curve.shape[0] < 3 or curve.shape[1] != 2 or not np.all(np.isfinite(curve)):
        raise ModelError("OTA1's gain curve needs at least three (output, gain) pairs")
    if np.any(np.diff(curve[:, 0]) <= 0) or np.any(curve[:, 1] <= 1):
        raise ModelError("OTA1's gain curve must rise in output and hold a gain above 1")


# ---------------------------------------------------------------------------
# Integrators
# ---------------------------------------------------------------------------
def integrator(gain, a, c_other):
    """Pole p and input gain g of an SC integrator whose OTA has DC gain `gain`.

    c_other is the summing node's other capacitance over Cint (parasitic,
    and for int2 the feed-forward capacitor). With ideal gain p = 1, g = a.
    """
    loss = 1.0 + (1.0 + a + c_other) / gain
    return (1.0 + 1.0 / gain) / loss, a / loss


def settled(start, target, tau, slew, time):
    """Where an output stepping from start to target stands after `time`.

    It slews at `slew` while the remaining step is larger than slew x tau,
    then settles with one pole of time constant tau.
    """
    step = target - start
    size = abs(step)
    if size <= slew * tau:
        return target - step * math.exp(-time / tau)
    slewing = size / slew - tau
    if slewing >= time:
        return start + math.copysign(slew * time, step)
    return target - math.copysign(slew * tau, step) * math.exp(-(time - slewing) / tau)


class GainTable:
    """p1 and g1 of int1 over OTA1's output, from the measured gain curve."""

    STEP = 1e-3

    def __init__(self, params):
        curve = np.asarray(params.ota1_gain, dtype=float)
        self.low, self.high = curve[0, 0], curve[-1, 0]
        grid = np.arange(self.low, self.high + self.STEP / 2, self.STEP)
        gains = np.interp(grid, curve[:, 0], curve[:, 1])
        c_other = params.cp1 / params.cint1
        self.pole, self.gain = zip(*(integrator(g, params.a1, c_other) for g in gains))
        self.last = len(grid) - 1

    def at(self, output):
        index = int((output - self.low) / self.STEP + 0.5)
        index = 0 if index < 0 else self.last if index > self.last else index
        return self.pole[index], self.gain[index]


# ---------------------------------------------------------------------------
# Quantizers and DAC
# ---------------------------------------------------------------------------
def level(units, vref):
    """Differential DAC level with `units` of the 31 on VREFP."""
    return (2.0 * units - UNITS) / UNITS * vref


def sar_codes(vin, vref, offset=0.0, noise=None):
    """K with V(K) <= vin < V(K+1), 0..31, before the clamp."""
    vin = np.asarray(vin, dtype=float) + offset
    if noise is not None:
        vin = vin + noise
    return np.clip(np.floor((vin / vref * UNITS + UNITS) / 2.0), 0, UNITS).astype(int)


def clamp(k):
    return np.clip(k, 1, UNITS - 2)


class Dac:
    """31 mismatched units selected by data-weighted averaging, or from unit 0 on without it."""

    def __init__(self, errors, vref, rotate=True):
        weights = 1.0 + np.asarray(errors, dtype=float)
        if weights.shape != (UNITS,):
            raise ModelError("the DAC needs 31 unit errors")
        self.vref = vref
        self.rotate = rotate
        self.total = float(weights.sum())
        twice = np.concatenate(([0.0], np.cumsum(np.concatenate((weights, weights)))))
        self.cumulative = twice.tolist()
        self.pointer = 0

    def apply(self, count):
        """Level of `count` units from the pointer on, which then moves past them if rotating."""
        start = self.pointer
        chosen = self.cumulative[start + count] - self.cumulative[start]
        if self.rotate:
            self.pointer = (start + count) % UNITS
        return self.vref * (2.0 * chosen - self.total) / self.total


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def noise_terms(params):
    """Per-sample noise of each source referred to the input, V rms, differential.

    kT/C: Cs samples in both phases, each side, raised by (1 + Cp/Cs) by the
    CDS. OTA1 thermal: the charge that each phase leaves on the summing
    node, (Cs + Cp) times its voltage, which .noise gives in phi1 (unity
    feedback) and in phi2 (integrating), white part only; the CDS adds the
    two. OTA1 flicker: each sample holds the difference of the flicker noise
    half a period apart, whose variance is the 1/f density shaped by
    (2 sin(pi f T/2))^2 up to the CDS phase's noise bandwidth; sampling
    spreads it white.
    """
    kt = BOLTZMANN * (params.temp_c + 273.15)
    ktc = math.sqrt(2 * 2 * kt / params.cs * (1.0 + params.cp1 / params.cs))

    charge = 1.0 + params.cp1 / params.cs
    thermal = charge * math.hypot(params.ota1_held_phase1, params.ota1_held_phase2)

    density = params.ota1_noise_white ** 2
    corner = max(params.ota1_noise_1khz ** 2 - density, 0.0) * 1e3
    bandwidth = params.ota1_held_phase1 ** 2 / density
    frequency = np.geomspace(1.0, bandwidth, 4001)
    cds = (2.0 * np.sin(np.pi * frequency * PERIOD / 2.0)) ** 2
    flicker = charge * math.sqrt(float(np.trapezoid(corner / frequency * cds, frequency)))
    return {"ktc": ktc, "ota1_thermal": thermal, "ota1_flicker": flicker}


def inband(sigma):
    """In-band rms of white per-sample noise of rms sigma."""
    return sigma / math.sqrt(OSR)


# ---------------------------------------------------------------------------
# Modulator
# ---------------------------------------------------------------------------
@dataclass
class Record:
    k: np.ndarray
    bs: np.ndarray
    dout: np.ndarray
    y1: np.ndarray          # int1's output at the end of each phi2
    y2: np.ndarray          # int2's output at each comparator decision
    dac_error: np.ndarray   # applied level less the ideal one

    def output(self, vref):
        """The converter's output in volts, from the code the DAC applied."""
        return level(self.dout, vref)


def simulate(params, vin_sar, vin_mod, y1=0.0, i2=0.0, record=0, decisions=None):
    """Run the modulator over len(vin_mod) periods from the state (y1, i2).

    The DAC's mismatch is drawn from params.seed alone, and the noise of
    each period from params.seed and `record`, so records differ in their
    noise and share one set of capacitors. `decisions`, where given, are
    comp_fine's bits in place of the sign of y2.
    """
    vin_sar, vin_mod = np.asarray(vin_sar, dtype=float), np.asarray(vin_mod, dtype=float)
    if vin_sar.shape != vin_mod.shape or vin_mod.ndim != 1:
        raise ModelError("the SAR and modulator inputs differ in length")
    if decisions is not None:
        decisions = [int(bit) for bit in decisions]
        if len(decisions) != vin_mod.size or any(bit not in (0, 1) for bit in decisions):
            raise ModelError("the fine decisions are not one bit for each period")
    periods = vin_mod.size
    vref = params.vref
    lsb = 2.0 * vref / UNITS

    # mismatch, then the noise of each period
    errors = np.random.default_rng(params.seed).normal(0.0, params.unit_sigma, UNITS)
    dac = Dac(errors if params.mismatch else np.zeros(UNITS), vref, rotate=params.dwa)
    rng = np.random.default_rng([params.seed, record])
    sar_noise = rng.normal(0.0, SAR_NOISE_LSB * lsb, periods) if params.noise else None
    k = clamp(sar_codes(vin_sar, vref, params.sar_offset, sar_noise)).tolist()
    if params.noise:
        sigma = math.sqrt(sum(value ** 2 for value in noise_terms(params).values()))
        u = (vin_mod + rng.normal(0.0, sigma, periods)).tolist()
    else:
        u = vin_mod.tolist()

    table = GainTable(params)
    p2, g2 = integrator(params.ota2_gain, params.a2, params.b)
    b = params.b * g2 / params.a2
    swing1, swing2 = params.ota1_swing, params.ota2_swing
    tau1, slew1 = params.ota1_tau, params.ota1_slew
    tau2, slew2 = params.ota2_tau, params.ota2_slew

    bs_out, dout, y1_out, y2_out, errors = [], [], [], [], []
    for n in range(periods):
        # comp_fine, then the unit selection
        y2 = i2 + b * y1
        bs = (1 if y2 >= 0.0 else 0) if decisions is None else decisions[n]
        count = k[n] - 1 + 3 * bs
        applied = dac.apply(count)

        # phi1: Csam2 into int2 while OTA1 returns to its offset
        i2 = settled(i2 + b * y1, p2 * i2 + g2 * y1, tau2, slew2, PHASE)
        i2 = min(max(i2, -swing2), swing2)

        # phi2: int1 integrates the residue, from the CDS level
        pole, gain = table.at(y1)
        y1 = settled(0.0, pole * y1 + gain * (u[n] - applied), tau1, slew1, PHASE)
        y1 = min(max(y1, -swing1), swing1)

        bs_out.append(bs)
        dout.append(count)
        y1_out.append(y1)
        y2_out.append(y2)
        errors.append(applied - level(count, vref))

    return Record(np.array(k), np.array(bs_out), np.array(dout), np.array(y1_out),
                  np.array(y2_out), np.array(errors))


def int2_state(params, y1, y2):
    """int2's integrated state from its output y2 = I2 + b y1 at the end of phi2."""
    _, g2 = integrator(params.ota2_gain, params.a2, params.b)
    return y2 - params.b * g2 / params.a2 * y1


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def coherent(frequency, periods):
    """The frequency of the nearest odd FFT bin, so a tone fills the record exactly."""
    bin_ = max(1, int(round(frequency * periods * PERIOD)))
    if bin_ % 2 == 0:
        bin_ += 1
    return bin_ / (periods * PERIOD)


def tone(amplitude, frequency, periods, phase=0.0, start=0, delay=0.0):
    """A sine's values at the SAR's and the modulator's sampling instants.

    delay moves the modulator's instant earlier (Parameters.input_delay).
    """
    n = np.arange(start, start + periods)
    def at(offset):
        return amplitude * np.sin(2 * np.pi * frequency * (n * PERIOD + offset) + phase)
    return at(SAR_SAMPLE), at(MOD_SAMPLE - delay)


def dbfs(value, vref):
    """Differential peak amplitude of a sine at `value` dBFS (full scale 2 vref peak to peak)."""
    return vref * 10 ** (value / 20.0)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
LOBE = 5       # bins either side of a tone that hold its window's main lobe
DC_BINS = 6


def spectrum(output, rate=CLOCK_HZ):
    """One-sided power spectral density of a record (Blackman-Harris window), and its bin width."""
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or output.size < 1024 or not np.all(np.isfinite(output)):
        raise ModelError("the record is too short or not finite")
    frequency, density = signal.periodogram(output, fs=rate, window="blackmanharris",
                                            detrend="constant", scaling="density")
    return frequency, density, frequency[1] - frequency[0]


def _bins(frequency, tone_hz):
    centre = int(round(tone_hz / (frequency[1] - frequency[0])))
    return set(range(centre - LOBE, centre + LOBE + 1))


def band_powers(output, tones, harmonics=(), rate=CLOCK_HZ, band_hz=BAND_HZ):
    """Power of the given tones, and the noise of the band from its other bins.

    DC, the tones' lobes and the excluded harmonics' lobes are left out, and
    the mean density of the remaining bins stands for the whole band, so
    that the bins left out do not lower the noise. rate is the record's
    sample rate and band_hz the band's edge.
    """
    if not 0 < band_hz <= rate / 2:
        raise ModelError("the band's edge must lie between 0 and half the sample rate")
    frequency, density, width = spectrum(output, rate)
    band = set(np.nonzero(frequency <= band_hz)[0].tolist())
    signal_bins, excluded = set(), set(range(DC_BINS))
    for hz in tones:
        lobe = _bins(frequency, hz)
        if hz <= band_hz and not lobe <= band - excluded:
            raise ModelError(f"the lobe of the tone at {hz:.1f} Hz leaves the band or meets DC")
        signal_bins |= lobe
    for hz in harmonics:
        excluded |= _bins(frequency, hz)
    noise_bins = sorted(band - signal_bins - excluded)
    if len(noise_bins) < 20:
        raise ModelError("too few noise bins in the band")
    tone_power = float(np.sum(density[sorted(signal_bins & band)]) * width)
    noise_power = float(np.mean(density[noise_bins]) * band_hz)
    return tone_power, noise_power


def sndr_db(output, tone_hz, rate=CLOCK_HZ, band_hz=BAND_HZ):
    """SNDR in the band: the tone's power against all else in the band but DC."""
    tone_power, rest = band_powers(output, [tone_hz], rate=rate, band_hz=band_hz)
    if tone_power <= 0 or rest <= 0:
        raise ModelError("no tone or no noise in the band")
    return 10 * math.log10(tone_power / rest)


def band_rms(output, low_hz, high_hz, rate=CLOCK_HZ):
    """rms of a record's spectrum from low_hz (excluded) to high_hz (included), V."""
    if not 0 <= low_hz < high_hz <= rate / 2:
        raise ModelError("the band must rise from 0 to at most half the sample rate")
    frequency, density, width = spectrum(output, rate)
    chosen = (frequency > low_hz) & (frequency <= high_hz)
    return math.sqrt(float(np.sum(density[chosen]) * width))


def inband_noise(output, tone_hz):
    """In-band noise power without the tone and its harmonics, V^2."""
    harmonics = [tone_hz * h for h in range(2, int(BAND_HZ // tone_hz) + 1)]
    _, rest = band_powers(output, [tone_hz], harmonics)
    return rest


def inband_rms(series):
    """In-band rms of a per-period series without DC, V."""
    _, rest = band_powers(series, [])
    return math.sqrt(rest)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
RECORD = 2 ** 18
RECORDS = 8
TONE_HZ = 333.0
INTERFERER_HZ = 40e3
WANTED_DBFS = -8.0      # with the -6 dBFS interferer, 0.90 of full scale at most


def tone_case(params, amplitude_dbfs, periods=RECORD, records=RECORDS):
    """SNDR and in-band noise terms of a tone in the band, over `records` noise draws.

    sndr_db is the least of the records and sndr_mean_db their mean, because
    one record's in-band noise varies by about 0.5 dB (one sigma) from draw
    to draw. The same draws run again with data-weighted averaging off
    (sndr_nodwa_db), which shows what the rotation buys against the units'
    mismatch. Returns the figures, the first record's output and the tone's
    frequency.
    """
    frequency = coherent(TONE_HZ, periods)
    sar, mod = tone(dbfs(amplitude_dbfs, params.vref), frequency, periods, delay=params.input_delay)
    ratios, noise, first = [], [], None
    for record in range(records):
        run = simulate(params, sar, mod, record=record)
        output = run.output(params.vref)
        ratios.append(sndr_db(output, frequency))
        noise.append(inband_noise(output, frequency))
        if first is None:
            first = run

    # same capacitors and noise, units taken from unit 0 on
    fixed = Parameters(**{**params.__dict__, "dwa": False})
    fixed_ratios, fixed_first = [], None
    for record in range(records):
        run = simulate(fixed, sar, mod, record=record)
        fixed_ratios.append(sndr_db(run.output(params.vref), frequency))
        if fixed_first is None:
            fixed_first = run

    figures = {"sndr_db": min(ratios), "sndr_mean_db": float(np.mean(ratios)), "sndr_first_db": ratios[0],
               "sndr_nodwa_db": min(fixed_ratios), "sndr_nodwa_mean_db": float(np.mean(fixed_ratios)),
               "noise_total_uv": 1e6 * math.sqrt(float(np.mean(noise))),
               "noise_dac_uv": 1e6 * inband_rms(first.dac_error),
               "noise_dac_nodwa_uv": 1e6 * inband_rms(fixed_first.dac_error),
               "unit_sigma_pct": 100 * params.unit_sigma,
               "y1_peak_mv": 1e3 * float(np.max(np.abs(first.y1))),
               "y2_peak_mv": 1e3 * float(np.max(np.abs(first.y2)))}
    for name, sigma in noise_terms(params).items():
        figures[f"noise_{name}_uv"] = 1e6 * inband(sigma)

    quiet = simulate(Parameters(**{**params.__dict__, "noise": False}), sar, mod)
    figures["noise_quantization_uv"] = 1e6 * math.sqrt(inband_noise(quiet.output(params.vref) - mod, frequency))
    return figures, first.output(params.vref), frequency


def interferer_case(params, periods=RECORD):
    """Rise of the in-band noise when a -6 dBFS 40 kHz interferer joins a wanted tone."""
    wanted = coherent(TONE_HZ, periods)
    interferer = coherent(INTERFERER_HZ, periods)
    sar, mod = tone(dbfs(WANTED_DBFS, params.vref), wanted, periods, delay=params.input_delay)
    alone = simulate(params, sar, mod).output(params.vref)
    sar_i, mod_i = tone(dbfs(-6.0, params.vref), interferer, periods, delay=params.input_delay)
    joined = simulate(params, sar + sar_i, mod + mod_i).output(params.vref)
    quiet, loud = inband_noise(alone, wanted), inband_noise(joined, wanted)
    return {"interferer_rise_db": 10 * math.log10(loud / quiet),
            "interferer_noise_uv": 1e6 * math.sqrt(loud), "wanted_noise_uv": 1e6 * math.sqrt(quiet)}


def dc_case(params, vin=0.79, periods=2 ** 14):
    """Error of a DC input near the top of the range, from the mean code and int1's change of state."""
    inputs = np.full(periods, vin)
    record = simulate(params, inputs, inputs)
    estimate = float(np.mean(record.output(params.vref))) + (record.y1[-1] - 0.0) / (params.a1 * periods)
    return {"dc_error_uv": 1e6 * (estimate - vin), "dc_y1_peak_mv": 1e3 * float(np.max(np.abs(record.y1)))}


def recovery_periods(swing, limit):
    """Periods until |swing| stays within limit: one past the last sample outside it."""
    swing = np.asarray(swing, dtype=float)
    if swing.ndim != 1 or swing.size == 0 or not np.all(np.isfinite(swing)) or not limit > 0:
        raise ModelError("recovery needs a finite record and a positive limit")
    outside = np.nonzero(np.abs(swing) > limit)[0]
    return int(outside[-1] + 1) if outside.size else 0


def overload_case(params, segment=8192):
    """A 1 kHz tone at -1.5 dBFS, then at 0 dBFS, then back, and how long int1 takes to return.

    int1 has returned once its output stays within the swing over which
    OTA1's gain was measured. The first segment's own peak is no measure of
    it: 8192 periods hold only eight cycles of the tone, and a later cycle
    can peak a few percent higher without any overload.
    """
    frequency = coherent(1e3, 3 * segment)
    amplitude = np.concatenate([np.full(segment, dbfs(-1.5, params.vref)), np.full(segment, params.vref),
                                np.full(segment, dbfs(-1.5, params.vref))])
    sar, mod = tone(1.0, frequency, 3 * segment, delay=params.input_delay)
    record = simulate(params, amplitude * sar, amplitude * mod)
    recovery = recovery_periods(record.y1[2 * segment:], params.ota1_swing)
    if recovery > segment // 2:
        raise ModelError("int1 has not returned within half the last segment")
    return {"overload_y1_peak_mv": 1e3 * float(np.max(np.abs(record.y1[segment:2 * segment]))),
            "overload_recovery_periods": recovery}


# ---------------------------------------------------------------------------
# Decimated word
# ---------------------------------------------------------------------------
DECIMATED_WORDS = 1024      # words at the slowest rate, 4 kS/s
DECIMATED_LEAD = 8000       # periods before them, past every mode's fill
FUZZ_BAND_HZ = (4e3, 20e3)  # above the widest band, up to the CIC's first alias band


def decimator_case(params, amplitude_dbfs, record=0):
    """The tone through the decimator's bit-true twin at every rate.

    One record of DECIMATED_LEAD periods and DECIMATED_WORDS x 500 more,
    over which the tone is coherent, feeds the twin from its first period
    on. In each band the SNDR of the words that the last 512,000 periods
    complete is set beside the spectral SNDR of the same periods of the
    twin's input (the DAC's level with the coarse code through the fuzz
    filter), in the same band. The out-of-band power from 4 to 20 kHz is
    given for that input and for the DAC's level itself, whose coarse code
    has not passed the fuzz filter; the bit stream is the same in both. The
    comparator's gain seen by the loop, g a1 from a least-squares fit of
    the fine level on int2's output, is given beside the fuzz filter's 2.
    """
    from zoomadc import decimator

    slowest = decimator.MODES[0][1]
    span = DECIMATED_WORDS * int(round(CLOCK_HZ / slowest))
    periods = DECIMATED_LEAD + span
    frequency = coherent(TONE_HZ, span)
    sar, mod = tone(dbfs(amplitude_dbfs, params.vref), frequency, periods, delay=params.input_delay)
    run = simulate(params, sar, mod, record=record)

    window = slice(DECIMATED_LEAD, periods)
    fuzzed = decimator.coarse_input(run.k, run.bs) * params.vref / decimator.CENTRE
    figures = {}
    for rate in (0, 1, 2):
        band, output_rate, _ = decimator.MODES[rate]
        words, ends = decimator.decimate(run.k, run.bs, rate)
        kept = [word for word, end in zip(words, ends) if DECIMATED_LEAD <= end < periods]
        if len(kept) != int(round(span * output_rate / CLOCK_HZ)):
            raise ModelError(f"{len(kept)} words at {output_rate:.0f} S/s where the record holds more")
        name = f"{band / 1e3:.0f}k"
        decimated = sndr_db(np.array(kept) * params.vref / 2 ** (decimator.WORD_WIDTH - 1), frequency,
                            rate=output_rate, band_hz=band)
        spectral = sndr_db(fuzzed[window], frequency, band_hz=band)
        figures[f"decim_sndr_{name}_db"] = decimated
        figures[f"decim_spectral_{name}_db"] = spectral
        figures[f"decim_gap_{name}_db"] = spectral - decimated
        figures[f"decim_ripple_{name}_db"] = decimator.passband_ripple_db(rate)
        figures[f"decim_alias_{name}_db"] = decimator.alias_rejection_db(rate)
    figures["decim_gap_db"] = max(abs(figures[f"decim_gap_{name}_db"]) for name in ("1k", "2k", "4k"))

    raw = run.output(params.vref)[window]
    figures["fuzz_oob_uv"] = 1e6 * band_rms(raw, *FUZZ_BAND_HZ)
    figures["fuzz_oob_filtered_uv"] = 1e6 * band_rms(fuzzed[window], *FUZZ_BAND_HZ)
    fine = FINE_STEP_UNITS * 2.0 * params.vref / UNITS * (run.bs - 0.5)
    figures["fuzz_loop_gain"] = params.a1 * float(np.dot(fine, run.y2) / np.dot(run.y2, run.y2))
    return figures
