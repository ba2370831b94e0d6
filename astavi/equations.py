"""Equations of the balun LNA"""
import cmath
import math
import numbers

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Refuse a nodal matrix whose equilibrated condition number is above this
CONDITION_LIMIT = 1e12


class EquationError(Exception):
    pass


def real(name, value):
    """A finite real number, or raise EquationError"""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise EquationError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise EquationError(f"{name} must be finite, not {value}")
    return value


def positive(name, value, infinite=False):
    """A real number above zero (math.inf too when infinite is set), or raise EquationError"""
    return bounded(name, value, infinite, zero=False)


def nonnegative(name, value, infinite=False):
    """A real number of zero or above (math.inf too when infinite is set), or raise EquationError"""
    return bounded(name, value, infinite, zero=True)


def bounded(name, value, infinite, zero):
    if infinite and isinstance(value, numbers.Real) and not isinstance(value, bool) and value == math.inf:
        return math.inf
    value = real(name, value)
    if value < 0 or (value == 0 and not zero):
        raise EquationError(f"{name} {'must not be negative' if zero else 'must be above zero'}, not {value}")
    return value


def complex_value(name, value):
    """A finite complex number, or raise EquationError"""
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise EquationError(f"{name} must be a number, not {value!r}")
    value = complex(value)
    if not cmath.isfinite(value):
        raise EquationError(f"{name} must be finite, not {value}")
    return value


def push_pull_gm(gmn, gmp):
    """Push-pull gm, gmn + gmp (A Wideband Single-to-Differential Low-Noise Amplifier, Section II)"""
    return positive("gmn", gmn) + positive("gmp", gmp)


def efficiency(kn, wn, kp, wp):
    """Push-pull gm over an NMOS gm at equal current (A Wideband Single-to-Differential Low-Noise Amplifier, Section II)"""
    # Square law at equal current: gm = sqrt(2 k W I), so gmp / gmn = sqrt(kp wp / (kn wn))
    return 1 + math.sqrt(positive("kp", kp) * positive("wp", wp) / (positive("kn", kn) * positive("wn", wn)))


def balanced_pmos_width(wn, kn, kp):
    """PMOS width for an efficiency of exactly 2 (A Wideband Single-to-Differential Low-Noise Amplifier, Section II)"""
    return positive("wn", wn) * positive("kn", kn) / positive("kp", kp)


def parallel(*impedances):
    """Impedance of branches in parallel, real or complex, where math.inf is an open branch"""
    if not impedances:
        raise EquationError("parallel needs at least one impedance")
    total, resistive = 0j, True
    for index, impedance in enumerate(impedances):
        if isinstance(impedance, numbers.Real) and not isinstance(impedance, bool) and impedance == math.inf:
            continue
        impedance = complex_value(f"impedance {index + 1}", impedance)
        resistive = resistive and impedance.imag == 0
        if impedance == 0:
            return 0.0 if resistive else 0j
        total += 1 / impedance
    if total == 0:
        return math.inf
    return (1 / total).real if resistive else 1 / total


def total_load(rl, ro):
    """rl || ro for resistances above zero, either of them math.inf"""
    return parallel(positive("rl", rl, infinite=True), positive("ro", ro, infinite=True))


def feedback_input_resistance(gm, rf, rl=math.inf, ro=math.inf):
    """Input resistance of the feedback inverter (A Wideband Single-to-Differential Low-Noise Amplifier, Section II A; ro, rl extension)"""
    gm, rf, load = positive("gm", gm), positive("rf", rf), total_load(rl, ro)
    if load == math.inf:
        return 1 / gm
    return (rf + load) / (1 + gm * load)


def feedback_gain(gm, rf, rl=math.inf, ro=math.inf):
    """Voltage gain of the feedback inverter (A Wideband Single-to-Differential Low-Noise Amplifier, Section II A; ro, rl extension)"""
    gm, rf, load = positive("gm", gm), positive("rf", rf), total_load(rl, ro)
    if load == math.inf:
        return 1 - gm * rf
    return (1 - gm * rf) * load / (load + rf)


def matched_rf(gm, rl, ro=math.inf, rs=50):
    """Feedback resistance that matches the input to rs (extension for real loads)"""
    gm, rs, load = positive("gm", gm), positive("rs", rs), total_load(rl, ro)
    if load == math.inf:
        raise EquationError("matched_rf needs a finite load rl || ro")
    rf = rs * (1 + gm * load) - load
    if rf <= 0:
        raise EquationError(f"no feedback resistance above zero matches {rs:g} ohm: gm {gm:g} S is below "
                            f"1/rs - 1/RL = {1 / rs - 1 / load:g} S")
    return rf


def matched_gain(gm, rl, ro=math.inf, rs=50):
    """Voltage gain of the matched feedback inverter (extension for real loads)"""
    # The input draws vin/rs, all of it through rf into the output node, and the load takes
    # what the transconductor does not: vout / RL = vin / rs - gm vin
    matched_rf(gm, rl, ro, rs)
    return -(gm - 1 / rs) * total_load(rl, ro)


def inverter_admittances(gm, rf, yl, omega, cgs=0, cgd=0):
    """(yin, gain) of the inverter with capacitances and a complex load (extension for real loads)"""
    # yf = 1/rf + j w cgd joins input and output, yl holds everything else at the output;
    # gm may be complex to carry a transcapacitance
    gm, yl = complex_value("gm", gm), complex_value("yl", yl)
    rf, omega = positive("rf", rf), nonnegative("omega", omega)
    cgs, cgd = nonnegative("cgs", cgs), nonnegative("cgd", cgd)
    feedback = 1 / rf + 1j * omega * cgd
    if feedback + yl == 0:
        raise EquationError("the output node has no admittance to ground (yf + yl = 0)")
    yin = 1j * omega * cgs + feedback * (yl + gm) / (feedback + yl)
    gain = (feedback - gm) / (feedback + yl)
    return yin, gain


def reflection(z, rs=50):
    """Reflection coefficient (z - rs) / (z + rs) of an impedance z against rs; math.inf is an open"""
    rs = positive("rs", rs)
    if isinstance(z, numbers.Real) and not isinstance(z, bool) and z == math.inf:
        return 1 + 0j
    z = complex_value("z", z)
    if z + rs == 0:
        raise EquationError(f"z = -rs = {-rs:g} ohm has no reflection coefficient")
    return (z - rs) / (z + rs)


def s11_db(z, rs=50):
    """20 log10 of the reflection coefficient's magnitude; a perfect match gives -inf"""
    magnitude = abs(reflection(z, rs))
    return -math.inf if magnitude == 0 else 20 * math.log10(magnitude)


def cs_gain(gm, rd, ro=math.inf):
    """Common-source gain -gm (rd || ro) (A Wideband Single-to-Differential Low-Noise Amplifier, Section II B)"""
    return -positive("gm", gm) * parallel(positive("rd", rd), positive("ro", ro, infinite=True))


def cg_gain(gm, rd, gmb=0, ro=math.inf):
    """Common-gate gain from an ideal source voltage, exact with ro (A Wideband Single-to-Differential Low-Noise Amplifier, Section II B)"""
    # The drain current is (gm + gmb) vs plus (vs - vd)/ro, so ro adds 1/ro to the
    # transconductance as well as shunting rd; with ro infinite this is (gm + gmb) rd
    gm, rd, gmb = positive("gm", gm), positive("rd", rd), nonnegative("gmb", gmb)
    ro = positive("ro", ro, infinite=True)
    return (gm + gmb + 1 / ro) * parallel(rd, ro)


def equal_amplitude_gm(gm_cs, gmb=0, ro=math.inf):
    """Common-gate gm that equals the common-source amplitude (A Wideband Single-to-Differential Low-Noise Amplifier, Section II B)"""
    gm_cs, gmb, ro = positive("gm_cs", gm_cs), nonnegative("gmb", gmb), positive("ro", ro, infinite=True)
    gm = gm_cs - gmb - 1 / ro
    if gm <= 0:
        raise EquationError(f"gmb + 1/ro = {gmb + 1 / ro:g} S is not below gm_cs = {gm_cs:g} S")
    return gm


def bypass(name, capacitance, omega):
    """j w c of a capacitance, or None for an ideal short (math.inf)"""
    capacitance, omega = positive(name, capacitance, infinite=True), nonnegative("omega", omega)
    return None if capacitance == math.inf else 1j * omega * capacitance


def fraction(alpha):
    """A common-base current gain above 0 and at most 1, or raise EquationError"""
    alpha = real("alpha", alpha)
    if not 0 < alpha <= 1:
        raise EquationError(f"alpha must be above 0 and at most 1, not {alpha}")
    return alpha


def ce_transadmittance(gm, cb, omega, alpha=1):
    """Collector current per base volt of the CE arm (extension for real loads)"""
    # The current counts into the collector, so a rising base pulls the collector down.
    # The emitter carries gm/alpha per volt of vbe, all of it into cb.
    gm, alpha, admittance = positive("gm", gm), fraction(alpha), bypass("cb", cb, omega)
    if admittance is None:
        return complex(gm)
    return gm * admittance / (admittance + gm / alpha)


def cb_transadmittance(gm, cc, omega, alpha=1):
    """Collector current per o1 volt of the CB arm (extension for real loads)"""
    # The current counts into the collector, as for the CE arm: a rising emitter turns the
    # transistor down, so the current is negative and the arm does not invert
    gm, alpha, admittance = positive("gm", gm), fraction(alpha), bypass("cc", cc, omega)
    if admittance is None:
        return complex(-alpha * gm)
    return -alpha * gm * admittance / (admittance + gm)


def ce_input_admittance(gm, beta, cpi, cb, omega):
    """Admittance of the CE base (extension for real loads)"""
    # The base takes ib = ypi (vb - ve) and the emitter node gives jwcb ve = (ypi + gm) (vb - ve),
    # which is the degenerated-base form 1/yin = 1/ypi + ze (1 + gm/ypi) with ze = 1/(jwcb)
    gm, beta = positive("gm", gm), positive("beta", beta, infinite=True)
    cpi, omega = nonnegative("cpi", cpi), nonnegative("omega", omega)
    base = gm / beta + 1j * omega * cpi
    admittance = bypass("cb", cb, omega)
    if admittance is None:
        return complex(base)
    return base * admittance / (admittance + base + gm)


def cb_input_admittance(gm, cc, omega):
    """Admittance of the CB emitter behind its coupling capacitor (extension for real loads)"""
    gm, admittance = positive("gm", gm), bypass("cc", cc, omega)
    if admittance is None:
        return complex(gm)
    return gm * admittance / (gm + admittance)


def collector_gain(transadmittance, rc, c_collector, omega):
    """Collector voltage per input volt of an arm (extension for real loads)"""
    # With y counted into the collector, the CE arm (y > 0 at mid band) inverts and the
    # CB arm (y < 0) does not
    y = complex_value("transadmittance", transadmittance)
    rc, c_collector, omega = positive("rc", rc), nonnegative("c_collector", c_collector), nonnegative("omega", omega)
    return -y * rc / (1 + 1j * omega * rc * c_collector)


def buffer_gain(gm, rd, rload=50, ro=math.inf, c_out=0, omega=0):
    """Buffer gain, the common-source form of A Wideband Single-to-Differential Low-Noise Amplifier, Section II B, with real loads"""
    gm = positive("gm", gm)
    rd, rload, ro = (positive(name, value, infinite=True) for name, value in (("rd", rd), ("rload", rload), ("ro", ro)))
    c_out, omega = nonnegative("c_out", c_out), nonnegative("omega", omega)
    admittance = 1 / rd + 1 / rload + 1 / ro + 1j * omega * c_out
    if admittance == 0:
        raise EquationError("the buffer drain has no load (rd, rload and ro open, no capacitance)")
    return -gm / admittance


def thermal_psd(r, temperature):
    """Current noise PSD 4kT/r of a resistor in A^2/Hz (extension for per-device noise)"""
    return 4 * BOLTZMANN * positive("temperature", temperature) / positive("r", r)


def mos_channel_psd(gm, gamma, temperature):
    """Drain noise PSD 4kT gamma gm of a MOS channel in A^2/Hz (extension for per-device noise)"""
    return 4 * BOLTZMANN * positive("temperature", temperature) * positive("gamma", gamma) * nonnegative("gm", gm)


def shot_psd(current):
    """Shot noise PSD 2q|I| of a current of either sign in A^2/Hz (extension for per-device noise)"""
    return 2 * CHARGE * abs(real("current", current))


def noise_factor(parts, source_name):
    """Noise factor, the part named total over the source's part (extension for per-device noise)"""
    if not isinstance(parts, dict):
        raise EquationError(f"the noise parts must be a dict, not {type(parts).__name__}")
    for name in ("total", source_name):
        if name not in parts:
            raise EquationError(f"the noise parts have no {name!r} (found {', '.join(map(str, parts)) or 'none'})")
    total = nonnegative("the total noise", parts["total"])
    source = positive(f"the noise of {source_name}", parts[source_name])
    if total < source * (1 - 1e-12):
        raise EquationError(f"the total noise {total:g} is below the part of {source_name}, {source:g}")
    return total / source


def noise_figure_db(factor):
    """Noise figure in dB of a noise factor of at least 1 (extension for per-device noise)"""
    factor = real("the noise factor", factor)
    if factor < 1 - 1e-12:
        raise EquationError(f"a noise factor of {factor:g} is below 1")
    return 10 * math.log10(max(factor, 1.0))


def inverter_noise_factor(gm, rf, gl, rs=50, gamma=1.0):
    """Noise factor parts of the feedback inverter at low frequency (extension for per-device noise)"""
    # Nodal equations with currents ii into the input and io into the output:
    #   (gs + gf) vi - gf vo = ii,  (gm - gf) vi + (gf + gl) vo = io
    # so vo = ((gs + gf) io - (gm - gf) ii) / det. The source noise enters as ii, the channel
    # and load noise as io, and rf's noise as ii = -io, which gives -(gm + gs). Each part is
    # divided by the source's, so det cancels and a noiseless output conductance drops out.
    gm, rf, gl = positive("gm", gm), positive("rf", rf), nonnegative("gl", gl)
    rs, gamma = positive("rs", rs), positive("gamma", gamma)
    gs, gf = 1 / rs, 1 / rf
    if gm == gf:
        raise EquationError(f"gm = 1/rf = {gm:g} S gives no gain, so the noise factor is infinite")
    source = gs * (gm - gf) ** 2
    parts = {
        "source": 1.0,
        "rf": gf * (gm + gs) ** 2 / source,
        "channel": gamma * gm * (gs + gf) ** 2 / source,
        "load": gl * (gs + gf) ** 2 / source,
    }
    parts["total"] = sum(parts.values())
    return parts


class Network:
    """Nodal network of admittances, VCCSs and noise currents (extension for per-device noise)"""

    def __init__(self):
        self.nodes = []
        self.branches = []
        self.sources = {}

    def node(self, name):
        """Register a node by its name, or raise EquationError"""
        if not isinstance(name, str) or not name:
            raise EquationError(f"a node is named by a non-empty string, not {name!r}")
        if name != "0" and name not in self.nodes:
            self.nodes.append(name)
        return name

    def add_noise(self, name, a, b, psd):
        """Register a named noise current between a and b, or raise EquationError"""
        if not isinstance(name, str) or not name:
            raise EquationError(f"a noise source is named by a non-empty string, not {name!r}")
        if name == "total" or name in self.sources:
            raise EquationError(f"the noise name {name!r} is reserved or already used")
        self.sources[name] = (a, b, psd)

    def admittance(self, a, b, y):
        """Add a complex admittance y between a and b, the same at every frequency"""
        y = complex_value("y", y)
        self.branches.append(("admittance", self.node(a), self.node(b), lambda omega: y))

    def conductance(self, a, b, g, noise_temperature=None, name=None):
        """Add a resistor of conductance g, with thermal noise 4kTg when noise_temperature is given"""
        g = positive("g", g)
        self.branches.append(("admittance", self.node(a), self.node(b), lambda omega: g))
        if noise_temperature is None and name is not None:
            raise EquationError(f"conductance {name!r} has a name but no noise_temperature, so it adds no noise")
        if noise_temperature is not None:
            if name is None:
                raise EquationError("a noisy conductance needs a name for its noise")
            self.add_noise(name, a, b, 4 * BOLTZMANN * positive("noise_temperature", noise_temperature) * g)

    def capacitor(self, a, b, c):
        """Add a capacitance c between a and b; zero adds an open"""
        c = nonnegative("c", c)
        self.branches.append(("admittance", self.node(a), self.node(b), lambda omega: 1j * omega * c))

    def vccs(self, out_plus, out_minus, in_plus, in_minus, gm):
        """Add a current gm (v(in_plus) - v(in_minus)) from out_plus through the source to out_minus"""
        gm = complex_value("gm", gm)
        nodes = tuple(self.node(name) for name in (out_plus, out_minus, in_plus, in_minus))
        self.branches.append(("vccs", nodes, gm))

    def noise_current(self, name, a, b, psd):
        """Add a noise current of one-sided PSD psd in A^2/Hz between a and b"""
        self.add_noise(name, self.node(a), self.node(b), nonnegative("psd", psd))

    def indices(self):
        """Row of each node in the nodal matrix, or raise EquationError"""
        if not self.nodes:
            raise EquationError("the network has no node besides ground")
        return {name: number for number, name in enumerate(self.nodes)}

    def matrix(self, omega):
        """Nodal admittance matrix at omega and the row of each node"""
        omega = nonnegative("omega", omega)
        index = self.indices()
        size = len(self.nodes)
        matrix = np.zeros((size, size), dtype=complex)

        def add(row, column, value):
            if row != "0" and column != "0":
                matrix[index[row], index[column]] += value

        for branch in self.branches:
            if branch[0] == "admittance":
                _, a, b, value = branch
                y = value(omega)
                add(a, a, y)
                add(b, b, y)
                add(a, b, -y)
                add(b, a, -y)
            else:
                _, (out_plus, out_minus, in_plus, in_minus), gm = branch
                add(out_plus, in_plus, gm)
                add(out_plus, in_minus, -gm)
                add(out_minus, in_plus, -gm)
                add(out_minus, in_minus, gm)
        return matrix, index

    def solve_many(self, omega, columns):
        """Node voltages for several injection vectors (one column each), or raise EquationError"""
        matrix, index = self.matrix(omega)

        # Equilibrate rows and columns so that the condition number sees structure, not units
        rows = np.max(np.abs(matrix), axis=1)
        if np.any(rows == 0):
            floating = [name for name, number in index.items() if rows[number] == 0]
            raise EquationError(f"the network is singular: node {', '.join(floating)} connects to nothing")
        scaled = matrix / rows[:, None]
        scale = np.max(np.abs(scaled), axis=0)
        if np.any(scale == 0):
            floating = [name for name, number in index.items() if scale[number] == 0]
            raise EquationError(f"the network is singular: node {', '.join(floating)} is not determined")
        scaled = scaled / scale[None, :]
        condition = np.linalg.cond(scaled)
        if not np.isfinite(condition) or condition > CONDITION_LIMIT:
            raise EquationError(f"the network is singular (condition number {condition:.3g}), "
                                "for example a node or a group of nodes floats")
        try:
            solution = np.linalg.solve(scaled, columns / rows[:, None]) / scale[:, None]
        except np.linalg.LinAlgError as error:
            raise EquationError(f"the network is singular ({error})") from None
        if not np.all(np.isfinite(solution)):
            raise EquationError("the network's solution is not finite")
        return solution, index

    def injection(self, index, a, b):
        """Column of one ampere from a through the source to b, as SPICE's I element"""
        for name in (a, b):
            if name != "0" and name not in index:
                raise EquationError(f"the network has no node {name!r}")
        column = np.zeros(len(index), dtype=complex)
        if a != "0":
            column[index[a]] -= 1
        if b != "0":
            column[index[b]] += 1
        return column

    def solve(self, omega, injections):
        """Node voltages {node: complex} for currents {node: A} injected into nodes"""
        if not isinstance(injections, dict):
            raise EquationError(f"injections must be a dict of node currents, not {type(injections).__name__}")
        index = self.indices()
        column = np.zeros(len(index), dtype=complex)
        for name, current in injections.items():
            if name == "0":
                continue
            if name not in index:
                raise EquationError(f"the network has no node {name!r}")
            column[index[name]] += complex_value(f"the current into {name}", current)
        solution, index = self.solve_many(omega, column[:, None])
        voltages = {"0": 0j}
        voltages.update({name: complex(solution[number, 0]) for name, number in index.items()})
        return voltages

    def output(self, index, solution, out_plus, out_minus):
        """v(out_plus) - v(out_minus) of a solution, or raise EquationError"""
        for name in (out_plus, out_minus):
            if name != "0" and name not in index:
                raise EquationError(f"the network has no node {name!r}")
        plus = solution[index[out_plus]] if out_plus != "0" else 0
        minus = solution[index[out_minus]] if out_minus != "0" else 0
        return plus - minus

    def transfer(self, omega, a, b, out_plus, out_minus):
        """Voltage v(out_plus) - v(out_minus) per ampere flowing from a through a source to b"""
        solution, index = self.solve_many(omega, self.injection(self.indices(), a, b)[:, None])
        return complex(self.output(index, solution[:, 0], out_plus, out_minus))

    def noise(self, omega, out_plus, out_minus):
        """Output voltage PSD {name: V^2/Hz} of every noise source and their sum as 'total'"""
        if not self.sources:
            raise EquationError("the network has no noise source")
        index = self.indices()
        names = list(self.sources)
        columns = np.stack([self.injection(index, *self.sources[name][:2]) for name in names], axis=1)
        solution, index = self.solve_many(omega, columns)
        gains = self.output(index, solution, out_plus, out_minus)
        parts = {name: float(abs(gains[number]) ** 2 * self.sources[name][2]) for number, name in enumerate(names)}
        parts["total"] = sum(parts.values())
        return parts
