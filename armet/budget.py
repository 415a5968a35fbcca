"""ARMET's budget: capacitors, noise, mismatch-limited SFDR, SNDR, OTA current and each sub-ADC's comparator
error (offset, common-mode share and skew) against its redundancy.

Equations from "Systematic Design for Optimization of High-Resolution Pipelined ADCs" (Taherzadeh-Sani,
Lotfi, Shoaei), sections 2 to 4, with M_i = m_1 + ... + m_i, sC_i the relative mismatch of stage i's unit
capacitor, sg_i its relative gain error and G_(j-1) = 2^(M_(j-1)) the gain in front of stage j.
"""
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

K_BOLTZMANN = 1.380649e-23
DEFAULT_INPUTS = Path(__file__).with_name("budget.toml")


class BudgetError(ValueError):
    """An input of the budget is missing or not usable."""


# ---------------------------------------------------------------- inputs

_REQUIRED = {
    "converter": ("bits", "fs_hz", "vfs_vpp", "temp_c", "c_quant_db", "sndr_target_db", "noise_target_uv"),
    "stages": ("m", "flash_bits", "cs_halves", "cf_halves", "half_unit_floor_ff", "half_unit_step_ff",
               "parasitic_in_ff", "comparators", "flash_comparators", "cmp_input_ff", "wire_out_ff"),
    "kit": ("mim_density_ff_um2", "mim_match_pct_um"),
    "ota": ("dc_gain_db", "gbw_mhz", "noise_excess_f", "gamma", "gm_id", "second_stage_ratio",
            "nonoverlap_ns", "slew_share", "vdd"),
    "comparator": ("energy_pj", "redundancy_mv", "flash_tolerance_mv", "offset_3sigma_mv", "cm_error_mv",
                   "cm_shift_gain"),
    "timing": ("record_n", "record_m", "input_dbfs", "s1_thresholds_v", "track_delay_ps", "strobe_after_off_ps",
               "aperture_ps"),
}
# inputs that must be above zero, not merely non-negative
_POSITIVE = {"converter": ("fs_hz", "vfs_vpp"), "stages": ("m",), "kit": ("mim_density_ff_um2",),
             "ota": ("gm_id", "vdd", "gbw_mhz"), "timing": ("record_n", "record_m")}
# inputs that may be negative
_SIGNED = {"converter": ("temp_c",), "timing": ("input_dbfs",)}
ABSOLUTE_ZERO_C = -273.15


def load_inputs(path=DEFAULT_INPUTS) -> dict:
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"budget inputs not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise BudgetError(f"budget inputs {path} are not valid TOML: {e}") from e
    check_inputs(data)
    return data


def check_inputs(data: dict) -> None:
    for sec, keys in _REQUIRED.items():
        if sec not in data or not isinstance(data[sec], dict):
            raise BudgetError(f"budget input section [{sec}] is missing")
        for k in keys:
            if k not in data[sec]:
                raise BudgetError(f"budget input [{sec}] {k} is missing")
    st = data["stages"]
    if not isinstance(st["m"], list) or not st["m"]:
        raise BudgetError("budget input [stages] m must be a list of each stage's bits")
    n = len(st["m"])
    for k in ("cs_halves", "cf_halves", "parasitic_in_ff", "comparators", "wire_out_ff"):
        if not isinstance(st[k], list) or len(st[k]) != n:
            raise BudgetError(f"budget input [stages] {k} must be a list of {n} numbers, one per stage")
    for k in ("dc_gain_db", "gbw_mhz"):
        if not isinstance(data["ota"][k], list) or len(data["ota"][k]) != n:
            raise BudgetError(f"budget input [ota] {k} must be a list of {n} numbers, one per stage")
    if not isinstance(data["comparator"]["redundancy_mv"], list) or len(data["comparator"]["redundancy_mv"]) != n:
        raise BudgetError(f"budget input [comparator] redundancy_mv must be a list of {n} numbers, one per stage")

    if not isinstance(data["timing"]["strobe_after_off_ps"], list) or len(data["timing"]["strobe_after_off_ps"]) != n + 1:
        raise BudgetError(f"budget input [timing] strobe_after_off_ps must be a list of {n + 1} numbers, "
                          "one per stage and the flash")
    if not isinstance(data["timing"]["s1_thresholds_v"], list) or not data["timing"]["s1_thresholds_v"]:
        raise BudgetError("budget input [timing] s1_thresholds_v must be a list of S1's thresholds")

    def num(sec, k):
        v = data[sec][k]
        vals = v if isinstance(v, list) else [v]
        for x in vals:
            if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
                raise BudgetError(f"budget input [{sec}] {k} is not a number: {x!r}")
            if k in _POSITIVE.get(sec, ()) and x <= 0:
                raise BudgetError(f"budget input [{sec}] {k} must be above zero: {x!r}")
            if k not in _SIGNED.get(sec, ()) and x < 0:
                raise BudgetError(f"budget input [{sec}] {k} is negative: {x!r}")

    for sec, keys in _REQUIRED.items():
        for k in keys:
            num(sec, k)
    cv = data["converter"]
    cv["bits"] = whole(cv["bits"], "[converter] bits")
    if cv["bits"] < 1:
        raise BudgetError(f"budget input [converter] bits must be at least 1: {cv['bits']!r}")
    if cv["temp_c"] < ABSOLUTE_ZERO_C:
        raise BudgetError(f"budget input [converter] temp_c is below absolute zero: {cv['temp_c']!r}")
    for k in ("record_n", "record_m"):
        data["timing"][k] = whole(data["timing"][k], f"[timing] {k}")
    data["stages"]["m"] = [whole(x, "[stages] m") for x in data["stages"]["m"]]
    if data["ota"]["nonoverlap_ns"] * 1e-9 >= 0.5 / cv["fs_hz"]:
        raise BudgetError("budget input [ota] nonoverlap_ns leaves nothing of a phase at this fs_hz")
    if not 0 < data["ota"]["slew_share"] < 1:
        raise BudgetError("budget input [ota] slew_share must lie between 0 and 1")
    full_scale = cv["vfs_vpp"] / 2 * 10 ** (data["timing"]["input_dbfs"] / 20)
    if any(v >= full_scale for v in data["timing"]["s1_thresholds_v"]):
        raise BudgetError("budget input [timing] s1_thresholds_v must lie inside the sine's peak")


def whole(x, what: str) -> int:
    if isinstance(x, float) and x.is_integer():
        return int(x)
    if not isinstance(x, int):
        raise BudgetError(f"budget input {what} must be a whole number: {x!r}")
    return x


# ---------------------------------------------------------------- equations

def sfdr_db(bits: int, c_quant_db: float, m: list, sig_c: list, sig_g: list, sign: float = +1.0) -> float:
    """Eqs. (3)-(4): one-sigma SFDR; sig_c, sig_g relative (not %); sign of the next-stage term.

      dE   = sum_i 2^(2(1 - M_i)) ((2^m_i - 1) sC_i^2 + sg_i^2 +- sC_(i+1)^2 / 2^(2 m_(i+1)))
      SFDR = min(9N - c, 16.2 - 10 log10 dE)

    The reference writes the next-stage term with a minus here and a plus in (7). Both sums add variances
    of independent draws, which cannot lower one another, so the budget takes the plus (the conservative
    choice, consistent with the distortion power) and prints the minus as sfdr_minus_db beside it.
    """
    de = 0.0
    big_m = 0
    for i, mi in enumerate(m):
        big_m += mi
        nxt = 0.0
        if i + 1 < len(m):
            nxt = sig_c[i + 1] ** 2 / 2 ** (2 * m[i + 1])
        de += 2 ** (2 * (1 - big_m)) * ((2 ** mi - 1) * sig_c[i] ** 2 + sig_g[i] ** 2 + sign * nxt)
    quant = 9 * bits - c_quant_db
    if de <= 0:
        return quant
    return min(quant, 16.2 - 10 * math.log10(de))


def distortion_power(vfs: float, m: list, sig_c: list, sig_g: list) -> float:
    """Eq. (7): input-referred distortion power, V^2 (plus sign on the next-stage term).

      Pdstr = VFS^2 / 50 * sum_i 1.9^(2(1 - M_i)) ((2^m_i - 1) sC_i^2 + sg_i^2 + sC_(i+1)^2 / 2^(2 m_(i+1)))
    """
    p = 0.0
    big_m = 0
    for i, mi in enumerate(m):
        big_m += mi
        nxt = sig_c[i + 1] ** 2 / 2 ** (2 * m[i + 1]) if i + 1 < len(m) else 0.0
        p += 1.9 ** (2 * (1 - big_m)) * ((2 ** mi - 1) * sig_c[i] ** 2 + sig_g[i] ** 2 + nxt)
    return vfs ** 2 / 50 * p


def quantisation_power(vfs: float, bits: int) -> float:
    return vfs ** 2 / (12 * 2 ** (2 * bits))


def noise_power(temp_c: float, m: list, cf: list, cload: list, f_excess: float, gamma: float) -> list:
    """Eq. (9), stage by stage: input-referred thermal noise power of each stage, V^2 (differential).

      Pn = kT sum_j (4/3 F / Cload_j + 2 / CF_j) (2^-m_j + gamma_j 2^-2m_j) / G_(j-1)^2

    The reference's text prints the stage-j factor as 2^(M_(j-1)), which would weigh later stages more; a
    noise power at stage j's input reaches the input divided by the power gain in front of it, G_(j-1)^2.
    cf, cload in farads per side; returns the list of the stages' shares (sum them for Pn).
    """
    kt = K_BOLTZMANN * (temp_c + 273.15)
    out = []
    gain_sq = 1.0
    for mj, cfj, clj in zip(m, cf, cload):
        p = kt * (4.0 / 3.0 * f_excess / clj + 2.0 / cfj) * (2.0 ** -mj + gamma * 2.0 ** (-2 * mj))
        out.append(p / gain_sq)
        gain_sq *= 2.0 ** (2 * mj)
    return out


def sndr_db(vfs: float, bits: int, p_dstr: float, p_noise: float) -> float:
    """Eqs. (6), (8): SNDR = 10 log10(Psig / (Pdstr + VFS^2 / (12 * 2^(2N)) + Pn)), Psig = VFS^2 / 8."""
    p_sig = vfs ** 2 / 8
    return 10 * math.log10(p_sig / (p_dstr + quantisation_power(vfs, bits) + p_noise))


def mim_sigma(c_ff: float, density: float, match_pct_um: float) -> float:
    """Relative one-sigma mismatch of one MIM unit of c_ff."""
    area = c_ff / density
    return match_pct_um / 100.0 / math.sqrt(area)


# ---------------------------------------------------------------- the budget

@dataclass
class Stage:
    half_ff: float
    cs_ff: float
    cf_ff: float
    cin_ff: float            # total sampling capacitance per side
    beta: float
    cload_ff: float
    sig_c: float
    sig_g: float
    gbw_need_mhz: float
    current_ua: float
    residue_err_lsb: float   # input-referred


@dataclass
class Budget:
    stages: list = field(default_factory=list)
    noise_uv: list = field(default_factory=list)   # per stage, then the flash
    noise_total_uv: float = 0.0
    sfdr_db: float = 0.0
    sfdr_minus_db: float = 0.0
    sndr_db: float = 0.0
    p_dstr: float = 0.0
    ota_current_ma: float = 0.0
    power_mw: float = 0.0
    allowances: list = field(default_factory=list)   # per stage, then the flash
    cmp_offset_mv: float = 0.0


@dataclass
class Allowance:
    """One sub-ADC's comparator error against the redundancy behind it, mV (skew in ps, slope in mV/ns)."""
    name: str
    redundancy_mv: float
    offset_mv: float
    cm_mv: float
    skew_ps: float
    slope_mv_ns: float
    skew_mv: float

    @property
    def margin_mv(self) -> float:
        return self.redundancy_mv - self.offset_mv - self.cm_mv - self.skew_mv


def sine_slope(amplitude_v: float, f_hz: float, level_v: float) -> float:
    """Slope of a sine of this peak and frequency where it crosses level_v, V/s."""
    return 2 * math.pi * f_hz * math.sqrt(max(amplitude_v ** 2 - level_v ** 2, 0.0))


def settling_slope(swing_v: float, beta: float, gbw_hz: float, t_lin_s: float) -> float:
    """Slope of a one-pole linear settling of swing_v after t_lin_s, V/s."""
    tau = 1 / (2 * math.pi * beta * gbw_hz)
    return swing_v / tau * math.exp(-t_lin_s / tau)


def comparator_allowances(inp: dict, stages: list, t_lin_s: float) -> list:
    """Each sub-ADC's comparator error budget: offset (3 sigma), common-mode share and skew.

    A comparator reads its input later than its stage samples it. S1's comparators read the live input
    after S1's sample, which lags the input by the sampler's tracking delay, so S1's skew is that delay plus
    the strobe's lag behind the top-plate switch plus the comparator's own reading instant after its
    strobe; the slope is the record's sine at each threshold, the worst taken. S2-S4 and the flash read the
    previous stage's output near the end of its amplify phase, where it still moves by the tail of its
    linear settling: the slope of a one-pole settling of the full residue swing after t_lin.
    """
    cv, c, tm = inp["converter"], inp["comparator"], inp["timing"]
    n = len(inp["stages"]["m"])
    shift = c["cm_shift_gain"] * c["cm_error_mv"]
    f_in = tm["record_m"] / tm["record_n"] * cv["fs_hz"]
    peak = cv["vfs_vpp"] / 2 * 10 ** (tm["input_dbfs"] / 20)
    swing = cv["vfs_vpp"] / 2
    out = []
    for i in range(n + 1):
        name = f"S{i + 1}" if i < n else "flash"
        redundancy = c["redundancy_mv"][i] if i < n else c["flash_tolerance_mv"]
        skew_ps = tm["strobe_after_off_ps"][i] + tm["aperture_ps"]
        if i == 0:
            skew_ps += tm["track_delay_ps"]
            slope = max(sine_slope(peak, f_in, v) for v in tm["s1_thresholds_v"])
        else:
            before = stages[i - 1]
            slope = settling_slope(swing, before.beta, inp["ota"]["gbw_mhz"][i - 1] * 1e6, t_lin_s)
        slope_mv_ns = slope * 1e-6
        out.append(Allowance(name, redundancy, c["offset_3sigma_mv"], shift, skew_ps, slope_mv_ns,
                             slope_mv_ns * skew_ps * 1e-3))
    return out


def comparator_offset(allowances: list) -> float:
    """The 3-sigma offset that the tightest sub-ADC leaves room for, mV: all comparators are one cell."""
    return min(a.redundancy_mv - a.cm_mv - a.skew_mv for a in allowances)


def shortfalls(allowances: list) -> list:
    """The sub-ADCs whose terms overflow their redundancy, with the shortfall in mV."""
    return [(a.name, -a.margin_mv) for a in allowances if a.margin_mv < 0]


def stage_caps(s1_half_ff: float, inp: dict) -> list:
    """Half units of every stage: S1 given; each later stage's total sampling capacitance is the one
    before divided by that stage's gain, down to the floor."""
    st = inp["stages"]
    halves = [s1_half_ff]
    for i in range(1, len(st["m"])):
        prev_total = halves[-1] * (st["cs_halves"][i - 1] + st["cf_halves"][i - 1])
        total = prev_total / 2 ** st["m"][i - 1]
        half = total / (st["cs_halves"][i] + st["cf_halves"][i])
        halves.append(max(st["half_unit_floor_ff"], half))
    return halves


def evaluate(s1_half_ff: float, inp: dict) -> Budget:
    """The budget for one S1 half unit.

    Section 2: each OTA's current follows from its settling time split into slewing and linear settling,
    with its feedback factor and load from its own capacitors, its input parasitic (R6) and the next
    stage's sampling capacitors and comparators. Finite gain and incomplete linear settling give each
    stage a relative gain error sg_i = 1/(A beta_i) + exp(-2 pi beta_i GBW_i t_lin), which enters (4) and
    (7); each stage's residue line is referred to the input in LSB (R6).
    """
    cv, st, kt, ota = inp["converter"], inp["stages"], inp["kit"], inp["ota"]
    m = st["m"]
    n = len(m)
    halves = stage_caps(s1_half_ff, inp)
    t_phase = 0.5 / cv["fs_hz"]
    t_avail = t_phase - ota["nonoverlap_ns"] * 1e-9
    t_lin = t_avail * (1 - ota["slew_share"])
    lsb = cv["vfs_vpp"] / 2 ** cv["bits"]
    b = Budget()
    cl_list = []
    for i in range(n):
        h = halves[i]
        cs, cf = h * st["cs_halves"][i], h * st["cf_halves"][i]
        cin = cs + cf
        beta = cf / (cin + st["parasitic_in_ff"][i])
        if i + 1 < n:
            nxt = halves[i + 1] * (st["cs_halves"][i + 1] + st["cf_halves"][i + 1])
            ncmp = st["comparators"][i + 1]
        else:
            nxt, ncmp = 0.0, st["flash_comparators"]
        cload = nxt + ncmp * st["cmp_input_ff"] + st["wire_out_ff"][i] + (1 - beta) * cf
        a = 10 ** (ota["dc_gain_db"][i] / 20)
        gbw = ota["gbw_mhz"][i] * 1e6
        sig_g = 1 / (a * beta) + math.exp(-2 * math.pi * beta * gbw * t_lin)
        sig_c = mim_sigma(h, kt["mim_density_ff_um2"], kt["mim_match_pct_um"])
        # section 2: linear settling to half an LSB of what follows, slewing in its share of the phase
        bits_after = cv["bits"] - sum(m[:i]) + 1
        gbw_need = math.log(2 ** bits_after) / (2 * math.pi * beta * t_lin)
        gm = 2 * math.pi * gbw_need * cload * 1e-15
        i_lin = gm / ota["gm_id"] * 2                     # both halves of the input pair
        swing = cv["vfs_vpp"] / 2                         # per side, peak to peak
        i_slew = 2 * cload * 1e-15 * swing / (t_avail * ota["slew_share"])
        i_first = max(i_lin, i_slew)
        current = i_first * (1 + ota["second_stage_ratio"])
        # the stage's residue error at its output, referred to the converter's input
        err_in = sig_g * cv["vfs_vpp"] / 2 / 2 ** sum(m[:i + 1])
        b.stages.append(Stage(h, cs, cf, cin, beta, cload, sig_c, sig_g, gbw_need / 1e6, current * 1e6,
                              err_in / lsb))
        cl_list.append(cload * 1e-15)
    # eq. (9): sampling noise on C_total = 2^m CF and the amplifier's on its load
    cf_eq = [b.stages[i].cin_ff * 1e-15 / 2 ** m[i] for i in range(n)]
    shares = noise_power(cv["temp_c"], m, cf_eq, cl_list, ota["noise_excess_f"], ota["gamma"])
    # the flash: its comparators' kT/C is below the last stage's, referred by the whole gain
    b.noise_uv = [math.sqrt(p) * 1e6 for p in shares]
    p_noise = sum(shares)
    b.noise_total_uv = math.sqrt(p_noise) * 1e6
    sc = [s.sig_c for s in b.stages]
    sg = [s.sig_g for s in b.stages]
    b.sfdr_db = sfdr_db(cv["bits"], cv["c_quant_db"], m, sc, sg, +1.0)
    b.sfdr_minus_db = sfdr_db(cv["bits"], cv["c_quant_db"], m, sc, sg, -1.0)
    b.p_dstr = distortion_power(cv["vfs_vpp"], m, sc, sg)
    b.sndr_db = sndr_db(cv["vfs_vpp"], cv["bits"], b.p_dstr, p_noise)
    b.ota_current_ma = sum(s.current_ua for s in b.stages) / 1000
    ncmp = sum(st["comparators"]) + st["flash_comparators"]
    p_cmp = ncmp * inp["comparator"]["energy_pj"] * 1e-12 * cv["fs_hz"]
    b.power_mw = (b.ota_current_ma * 1e-3 * ota["vdd"] + p_cmp) * 1e3
    b.allowances = comparator_allowances(inp, b.stages, t_lin)
    b.cmp_offset_mv = comparator_offset(b.allowances)
    return b


def pick(inp: dict) -> Budget:
    """The smallest S1 half unit on the grid that meets the noise and SNDR targets."""
    cv, st = inp["converter"], inp["stages"]
    step = st["half_unit_step_ff"]
    if step <= 0:
        raise BudgetError("budget input [stages] half_unit_step_ff must be positive")
    h = max(step, st["half_unit_floor_ff"])
    for _ in range(400):
        b = evaluate(h, inp)
        if b.noise_total_uv <= cv["noise_target_uv"] and b.sndr_db >= cv["sndr_target_db"]:
            return b
        h += step
    raise BudgetError("no S1 half unit up to 400 steps meets the noise and SNDR targets")


def report(b: Budget, inp: dict) -> str:
    cv = inp["converter"]
    lines = ["ARMET budget (armet/budget.py, equations of 'Systematic Design for Optimization of "
             "High-Resolution Pipelined ADCs', sections 2-4)", ""]
    lines.append("stage half_fF  Cs_fF  Cf_fF  beta   Cload_fF  sigC_%  gain_err_%  GBW_need_MHz  I_uA  "
                 "residue_err_LSB  noise_uV")
    for i, s in enumerate(b.stages):
        lines.append(f"S{i + 1}    {s.half_ff:6.2f} {s.cs_ff:6.1f} {s.cf_ff:6.1f} {s.beta:5.3f} {s.cload_ff:8.1f} "
                     f"{s.sig_c * 100:7.3f} {s.sig_g * 100:10.4f} {s.gbw_need_mhz:12.1f} {s.current_ua:6.0f} "
                     f"{s.residue_err_lsb:15.4f} {b.noise_uv[i]:9.1f}")
    lines += [
        "",
        f"noise_total_uv = {b.noise_total_uv:.1f}   (eq. 9 at {cv['temp_c']} C; target {cv['noise_target_uv']})",
        f"sfdr_db = {b.sfdr_db:.2f}   (eq. 3-4, one sigma, plus sign on the next-stage term)",
        f"sfdr_minus_db = {b.sfdr_minus_db:.2f}   (the same with the reference's minus in eq. 4)",
        f"sndr_db = {b.sndr_db:.2f}   (eq. 6-8; ideal {6.02 * cv['bits'] + 1.76:.2f})",
        f"ota_current_ma = {b.ota_current_ma:.3f}   (section 2: slewing and linear settling)",
        f"power_mw = {b.power_mw:.2f}   (OTAs and comparators)",
        "",
        "sub-ADC  redundancy_mV  offset_3sigma_mV  cm_share_mV  skew_ps  slope_mV/ns  skew_mV  margin_mV",
    ]
    for a in b.allowances:
        lines.append(f"{a.name:7s} {a.redundancy_mv:14.1f} {a.offset_mv:17.1f} {a.cm_mv:12.1f} {a.skew_ps:8.1f} "
                     f"{a.slope_mv_ns:12.4f} {a.skew_mv:8.2f} {a.margin_mv:10.2f}")
    lines.append(f"cmp_offset_limit_mv = {b.cmp_offset_mv:.1f}   (3 sigma, the room the tightest sub-ADC leaves)")
    short = shortfalls(b.allowances)
    if short:
        lines.append("cmp_shortfall: " + ", ".join(f"{name} {mv:.2f} mV" for name, mv in short)
                     + "   (offset, common-mode share and skew overflow the redundancy)")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else DEFAULT_INPUTS
    try:
        inp = load_inputs(path)
        b = pick(inp)
    except BudgetError as e:
        print(f"budget: error: {e}", file=sys.stderr)
        return 2
    except ArithmeticError as e:
        print(f"budget: error: the inputs in {path} give no budget ({e})", file=sys.stderr)
        return 2
    print(report(b, inp), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
