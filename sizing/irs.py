"""irs_amp: the design's sizes, its branch currents, and the equations of the sizing.

Sizes are the design's choices (the circuit of issue 11) except the five that the equations
set (COMPUTED). Every figure is a function of one corner's fit (fit.fit_corner) and the sizes.
Symbols: I the bias unit current (the beta multiplier's), Ut = kT/q, R1 the gain resistor
between X1 and X2, R2 each TIA's feedback resistor.
"""

import math

import numpy as np
from scipy.optimize import brentq

import fit
from kit import CannotRun

# name, value, unit, meaning; in the order of sizes.tcl
SIZES = [
    ("npair_w", 6, "um", "finger width of the NMOS input pair"),
    ("npair_l", 3, "um", "length of the NMOS input pair"),
    ("npair_nf", 8, "", "fingers of each side of the NMOS input pair"),
    ("ppair_w", 6, "um", "finger width of the PMOS input pair"),
    ("ppair_l", 3, "um", "length of the PMOS input pair"),
    ("ppair_nf", 8, "", "fingers of each side of the PMOS input pair"),
    ("pmir_w", 4, "um", "finger width of the conveyor's PMOS mirror unit"),
    ("pmir_l", 16, "um", "length of the conveyor's PMOS mirror"),
    ("pmir_nf", 2, "", "fingers of one PMOS mirror unit"),
    ("pmir_ratio", [1, 3, 4, 4, 5, 5, 5, 1, 1], "units", "PMOS mirror branches: iref tp a1 a2 x z nref vcn vcg"),
    ("nmir_w", 2, "um", "finger width of the conveyor's NMOS mirror unit"),
    ("nmir_l", 16, "um", "length of the conveyor's NMOS mirror"),
    ("nmir_nf", 2, "", "fingers of one NMOS mirror unit"),
    ("nmir_ratio", [5, 3, 1, 1, 10, 1], "units", "NMOS mirror branches: nref tn yl xl f vcp"),
    ("nbot_w", 8, "um", "finger width of the folded cascode's bottom mirror"),
    ("nbot_l", 8, "um", "length of the bottom mirror"),
    ("nbot_nf", 2, "", "fingers of each side of the bottom mirror"),
    ("tpair_w", 4, "um", "finger width of the TIA's NMOS pair"),
    ("tpair_l", 1, "um", "length of the TIA's NMOS pair"),
    ("tpair_nf", 4, "", "fingers of each side of the TIA's pair"),
    ("tload_w", 4, "um", "finger width of the TIA's PMOS load mirror"),
    ("tload_l", 2, "um", "length of the TIA's PMOS load mirror"),
    ("tload_nf", 2, "", "fingers of each side of the TIA's load"),
    ("tmir_w", 2, "um", "finger width of the TIA's NMOS mirror unit"),
    ("tmir_l", 4, "um", "length of the TIA's NMOS mirror"),
    ("tmir_nf", 2, "", "fingers of one TIA mirror unit"),
    ("tmir_ratio", [1, 4, 12], "units", "TIA mirror branches: iref t out"),
    ("bpmir_w", 2, "um", "finger width of the bias PMOS mirror unit"),
    ("bpmir_l", 4, "um", "length of the bias PMOS mirror"),
    ("bpmir_nf", 2, "", "fingers of one bias PMOS mirror unit"),
    ("bnmir_w", 2, "um", "finger width of the bias NMOS mirror unit"),
    ("bnmir_l", 16, "um", "length of the bias NMOS mirror"),
    ("bnmir_nf", 2, "", "fingers of one bias NMOS mirror unit"),
    ("ls_w", 32, "um", "width of each NMOS level shifter"),
    ("ls_l", 8, "um", "length of each NMOS level shifter"),
    ("casp_w", 8, "um", "width of each PMOS cascode of the folded cascode"),
    ("casp_l", 1, "um", "length of each PMOS cascode"),
    ("casn_w", 8, "um", "width of each NMOS cascode of the folded cascode"),
    ("casn_l", 1, "um", "length of each NMOS cascode"),
    ("x_w", 40, "um", "width of the X stage's PMOS source follower"),
    ("x_l", 1, "um", "length of the X stage's source follower"),
    ("cg_w", 40, "um", "width of the X stage's NMOS common-gate device"),
    ("cg_l", 1, "um", "length of the common-gate device"),
    ("dvcp_w", 1, "um", "width of the PMOS diode that sets vcp"),
    ("dvcp_l", 6, "um", "length of the vcp diode"),
    ("dvcn_w", 1, "um", "width of the NMOS diode that sets vcn"),
    ("dvcn_l", 6, "um", "length of the vcn diode"),
    ("dvcg_w", 1, "um", "width of the NMOS diode that sets vcg"),
    ("dvcg_l", 20, "um", "length of the vcg diode"),
    ("co_w", 14, "um", "side of the conveyor's compensation MIM capacitor"),
    ("rc_l", 20, "um", "length of the conveyor's compensation res_high_po_0p35"),
    ("to_w", 32, "um", "width of the TIA's PMOS output device"),
    ("to_l", 1, "um", "length of the TIA's output device"),
    ("rz_l", 20, "um", "length of the TIA's Miller zero res_high_po_0p35"),
    ("cc_w", 14, "um", "side of the TIA's Miller MIM capacitor"),
    ("bm_w", 4, "um", "width of the beta multiplier's NMOS unit"),
    ("bm_l", 4, "um", "length of the beta multiplier's NMOS unit"),
    ("bm_k", 4, "", "K: the beta multiplier's source-degenerated device is K units"),
    ("rs_l", None, "um", "length of the beta multiplier's res_high_po_0p35"),
    ("st_pu_w", 0.5, "um", "width of the start-up PMOS pull-up"),
    ("st_pu_l", 20, "um", "length of the start-up pull-up"),
    ("st_sense_w", 4, "um", "width of the start-up NMOS that senses nb1"),
    ("st_sense_l", 1, "um", "length of the start-up sense device"),
    ("st_pull_w", 1, "um", "width of the start-up NMOS that pulls nb2 low"),
    ("st_pull_l", 1, "um", "length of the start-up pull-down"),
    ("ru_l", None, "um", "length of one res_high_po_1p41 unit of the gain network"),
    ("r1_units", None, "", "units of R1 in parallel between X1 and X2"),
    ("r2_units", None, "", "units of each R2 in series"),
    ("vocm_l", 45, "um", "length of one res_high_po_0p35 unit of the VOCM divider"),
    ("vocm_units", 4, "", "units in series in each half of the VOCM divider"),
    ("cf_w", None, "um", "side of each TIA feedback MIM capacitor Cf"),
]
COMPUTED = ("rs_l", "ru_l", "r1_units", "r2_units", "cf_w")

# The design's targets (plan, section 3) and the plan's bounds that the sizing checks
I_TARGET = 1.5e-6      # A, bias unit current at tt (the P mirror unit at 1.5 uA: idd at ff_hot keeps room for the bandgap and the DAC)
R1_TARGET = 10e3       # ohm, R1 (plan: R1 ~ 10 kOhm, R2 ~ 100 kOhm)
GAIN = 20.0            # 2 R2 / R1
F_RC_TARGET = 10e6     # Hz, 1/(2 pi R2 Cf) at tt: twice the bw row's 5 MHz
R1_UNITS_MIN = 2       # plan, section 3: R1 of several units
SIGMA_GAIN_MAX = 0.5   # %, design review DR-1
VCM_LO, VCM_HI = 1.60, 1.98   # V, the input common-mode window (plan, section 2)
TRIM_HALF_STEPS = 31.5        # the trim range is +-31.5 steps (plan, section 3)
TRIM_COVER_SIGMA = 3.3        # the range covers 3.3 sigma
TRIM_DNL_MAX = 0.33           # LSB, the largest step is at most 1.33 steps (plan, section 3)
RESIDUAL_MAX = 200e-6         # V, half the largest step
WIRE_ALLOC = 20.0             # ohm, wiring outside the gain units in series with R1 (allocation)
RES_W = {"0p35": 0.35, "1p41": 1.41}
ALLOWANCE_UA = 23.0 * 1.1     # uA, bandgap (~20) and DAC (~3) of the plan, times their 1.1 corner factor
EPS0 = 8.8541878128e-12
BIAS_BRANCHES = 5             # the bias PMOS mirror: nb2 (diode), nb1, nb3, ir3, ir4, each I

PMIR_BRANCHES = ["iref", "tp", "a1", "a2", "x", "z", "nref", "vcn", "vcg"]
NMIR_BRANCHES = ["nref", "tn", "yl", "xl", "f", "vcp"]
TMIR_BRANCHES = ["iref", "t", "out"]


def sizes_dict(computed):
    """{name: value} of SIZES with the COMPUTED values filled in."""
    out = {}
    for name, value, _, _ in SIZES:
        out[name] = computed[name] if name in COMPUTED else value
    return out


def currents(sz, i):
    """Every branch current of one conveyor, one TIA and the bias at bias unit current I."""
    rp, rn, rt = sz["pmir_ratio"], sz["nmir_ratio"], sz["tmir_ratio"]
    if len(rp) != len(PMIR_BRANCHES) or len(rn) != len(NMIR_BRANCHES) or len(rt) != len(TMIR_BRANCHES):
        raise CannotRun("a mirror ratio list does not name every branch")
    ip = i / rp[0]
    p = {b: r * ip for b, r in zip(PMIR_BRANCHES, rp)}
    iu_n = p["nref"] / rn[0]
    n = {b: r * iu_n for b, r in zip(NMIR_BRANCHES, rn)}
    it = i / rt[0]
    t = {b: r * it for b, r in zip(TMIR_BRANCHES, rt)}
    c = {"i": i, "p_unit": ip, "n_unit": iu_n, "t_unit": it, "P": p, "N": n, "T": t}
    c["pair_n"], c["pair_p"] = n["tn"] / 2, p["tp"] / 2
    c["top"] = p["a1"]
    c["bot"] = p["a1"] - c["pair_n"] + c["pair_p"]
    c["casp"] = p["a1"] - c["pair_n"]
    c["casn"] = c["bot"] - c["pair_p"]
    c["ls"] = n["yl"]
    c["ibx"], c["ibz"], c["isk"] = p["x"], p["z"], n["f"]
    c["x"] = p["x"]
    c["cg"] = n["f"] - p["x"]
    c["t_pair"], c["t_out"] = t["t"] / 2, t["out"]
    # Z carries IBZ - (ISK - IBX): zero at d = 0 only if the ratios balance
    if abs(p["z"] - c["cg"]) > 1e-9 * i:
        raise CannotRun(f"the X stage is unbalanced: IBZ {p['z']:.3g} A against ISK - IBX {c['cg']:.3g} A")
    return c


def roles(sz):
    """{role: (kind, finger w, l, fingers of the device, current at I = 1 A)}: each device
    whose fit the equations use. Mirror roles are one unit."""
    c = currents(sz, 1.0)
    return {
        "npair": ("nfet", sz["npair_w"], sz["npair_l"], sz["npair_nf"], c["pair_n"]),
        "ppair": ("pfet", sz["ppair_w"], sz["ppair_l"], sz["ppair_nf"], c["pair_p"]),
        "pmir": ("pfet", sz["pmir_w"], sz["pmir_l"], sz["pmir_nf"], c["p_unit"]),
        "nmir": ("nfet", sz["nmir_w"], sz["nmir_l"], sz["nmir_nf"], c["n_unit"]),
        "nbot": ("nfet", sz["nbot_w"], sz["nbot_l"], sz["nbot_nf"], c["bot"]),
        "ls": ("nfet", sz["ls_w"], sz["ls_l"], 1, c["ls"]),
        "casp": ("pfet", sz["casp_w"], sz["casp_l"], 1, c["casp"]),
        "casn": ("nfet", sz["casn_w"], sz["casn_l"], 1, c["casn"]),
        "x": ("pfet", sz["x_w"], sz["x_l"], 1, c["x"]),
        "cg": ("nfet", sz["cg_w"], sz["cg_l"], 1, c["cg"]),
        "dvcp": ("pfet", sz["dvcp_w"], sz["dvcp_l"], 1, c["N"]["vcp"]),
        "dvcn": ("nfet", sz["dvcn_w"], sz["dvcn_l"], 1, c["P"]["vcn"]),
        "dvcg": ("nfet", sz["dvcg_w"], sz["dvcg_l"], 1, c["P"]["vcg"]),
        "tpair": ("nfet", sz["tpair_w"], sz["tpair_l"], sz["tpair_nf"], c["t_pair"]),
        "tload": ("pfet", sz["tload_w"], sz["tload_l"], sz["tload_nf"], c["t_pair"]),
        "tmir": ("nfet", sz["tmir_w"], sz["tmir_l"], sz["tmir_nf"], c["t_unit"]),
        "to": ("pfet", sz["to_w"], sz["to_l"], 1, c["t_out"]),
        "bm": ("nfet", sz["bm_w"], sz["bm_l"], 1, 1.0),
        "bpmir": ("pfet", sz["bpmir_w"], sz["bpmir_l"], sz["bpmir_nf"], 1.0),
        "bnmir": ("nfet", sz["bnmir_w"], sz["bnmir_l"], sz["bnmir_nf"], 1.0),
        "st_pu": ("pfet", sz["st_pu_w"], sz["st_pu_l"], 1, None),
    }


def fit_roles(sz):
    """{role: (kind, w, l, design current per square at I_TARGET or None)} for fit.fit_corner."""
    out = {}
    for role, (kind, w, l, nf, i1) in roles(sz).items():
        out[role] = (kind, w, l, None if i1 is None else i1 * I_TARGET / (w * nf / l))
    return out


class Corner:
    """The equations at one corner: FITC is fit.fit_corner's result, SZ the sizes, KITC the
    kit's terms (avt_n, avt_p in V um; res_body, res_head; cox in F/m^2)."""

    def __init__(self, corner, fitc, sz, kitc):
        self.corner, self.f, self.sz, self.u, self.k = corner, fitc, sz, fitc["ut"], kitc
        self.vdd = corner["vdd"]
        self.r = roles(sz)
        for role in self.r:
            if role not in fitc[self.r[role][0]]:
                raise CannotRun(f"the fit table of corner {corner['name']} has no role {role}")

    # one device of ROLE with MULT units (mirrors) or its fingers (pairs, single devices)
    def _p(self, role):
        return self.f[self.r[role][0]][role]

    def wl(self, role, mult=1):
        _, w, l, nf, _ = self.r[role]
        return w * nf * mult / l

    def vgs(self, role, i, vsb=0.0, mult=1):
        return fit.vgs_for(self._p(role), self.wl(role, mult), i, fit.VDS_FIT, vsb, self.u)

    def gm(self, role, i, mult=1):
        return fit.gm_for(self._p(role), self.wl(role, mult), i, self.u)

    def gm_sq(self, role, i, mult=1):
        return fit.gm_square(self._p(role), self.wl(role, mult), i)

    def ic(self, role, i, mult=1):
        return fit.ic_for(self._p(role), self.wl(role, mult), i, self.u)

    def eta(self, role, vsb):
        """gmb / gm: gamma / (2 sqrt(phi2 + Vsb))."""
        p = self._p(role)
        return p["gamma"] / (2 * math.sqrt(p["phi2"] + max(vsb, 0.0)))

    def gds(self, role, i):
        return self._p(role)["lambda"] * i

    def gds_at(self, role, i, mult, vds):
        """Output conductance of ROLE's device (MULT units) carrying I at VDS: the slope of
        the simulated output characteristic (10 mV either side)."""
        p, d = self._p(role), i / self.wl(role, mult)
        return i * (fit.output_ratio(p, d, vds + 0.01) - fit.output_ratio(p, d, vds - 0.01)) / 0.02

    def edge(self, role, i, mult=1):
        """Vds at which ROLE's device (MULT units) carrying I has lost 10 % (the simulated
        output characteristic)."""
        return fit.saturation_edge(self._p(role), i / self.wl(role, mult))

    # --- resistors and capacitors of the corner ---------------------------------------
    def res(self, kind, l):
        """Head and body resistance of one res_high_po_KIND unit of length L (body linear in l
        through the two measured lengths)."""
        pts = sorted((v["l"], v["body"], v["head"]) for k, v in self.f["res"].items() if k.startswith(kind))
        if len(pts) != 2:
            raise CannotRun(f"corner {self.corner['name']}: the fit table has {len(pts)} res_high_po_{kind} lengths, not 2")
        (l1, b1, h), (l2, b2, _) = pts
        return h, b1 + (b2 - b1) * (l - l1) / (l2 - l1)

    def r_unit(self, kind, l):
        h, b = self.res(kind, l)
        return h + b

    def mim_coeffs(self):
        """(A, B, C0) of C(side) = A side^2 + B side + C0, through the three measured squares."""
        pts = sorted((v["side"], v["c"]) for v in self.f["mim"].values())
        if len(pts) != 3:
            raise CannotRun(f"corner {self.corner['name']}: the fit table has {len(pts)} MIM sizes, not 3")
        s = np.array([p[0] for p in pts])
        return np.linalg.solve(np.vstack([s * s, s, np.ones(3)]).T, np.array([p[1] for p in pts]))

    def mim(self, side):
        a, b, c0 = self.mim_coeffs()
        return a * side * side + b * side + c0

    # --- the bias: a beta multiplier ---------------------------------------------------
    def bias_residual(self, i, r):
        """Vgs(M1) - Vgs(M2) - I R: zero at the beta multiplier's operating current."""
        return self.vgs("bm", i) - self.vgs("bm", i, vsb=i * r, mult=self.sz["bm_k"]) - i * r

    def bias_current(self, r):
        lo, hi = 1e-9, 1e-4
        if not self.bias_residual(lo, r) > 0 > self.bias_residual(hi, r):
            raise CannotRun(f"corner {self.corner['name']}: the beta multiplier has no operating point with Rs {r:.4g} ohm")
        return brentq(lambda i: self.bias_residual(i, r), lo, hi, xtol=1e-15)

    def bias_closed_form(self, r):
        """Square law: I = 2 / (beta R^2) (1 - 1/sqrt(K))^2, beta = K' W/L of M1."""
        beta = self._p("bm")["kp"] * self.wl("bm")
        return 2 / (beta * r * r) * (1 - 1 / math.sqrt(self.sz["bm_k"])) ** 2

    def rs_for(self, i):
        """Rs that gives bias current I (all regions, body effect of M2 included)."""
        return brentq(lambda r: self.bias_residual(i, r), 1e2, 1e7, xtol=1e-6)

    # --- the figures of the corner ------------------------------------------------------
    def figures(self, noise=True, lines=None):
        sz = self.sz
        out = {"corner": self.corner["name"]}
        r_rs = self.r_unit("0p35", sz["rs_l"])
        i = self.bias_current(r_rs)
        out.update(rs_ohm=r_rs, i_bias=i, i_bias_square_law=self.bias_closed_form(r_rs))
        c = currents(sz, i)
        rp, rn = sz["pmir_ratio"], sz["nmir_ratio"]
        vcm = 1.80
        # input pairs at VCM 1.80 V, d = 0
        vtn = vcm - self.vgs("npair", c["pair_n"])
        for _ in range(30):
            vtn = vcm - self.vgs("npair", c["pair_n"], vsb=max(vtn, 0.0))
        yl = self.level_shift(vcm, c["ls"])
        a_ls = 1 / (1 + self.eta("ls", yl))
        gmn, gmp = self.gm("npair", c["pair_n"]), self.gm("ppair", c["pair_p"])
        out.update(gm_n=gmn, gm_p=gmp, gm_n_sq=self.gm_sq("npair", c["pair_n"]), gm_p_sq=self.gm_sq("ppair", c["pair_p"]),
                   ic_n=self.ic("npair", c["pair_n"]), ic_p=self.ic("ppair", c["pair_p"]), a_ls=a_ls,
                   gm_t=gmn + a_ls * gmp, v_tn=vtn, v_yl=yl)
        # turn-off of each pair (DR-5): its tail leaves saturation (10 % of its current lost)
        e_n = self.edge("nmir", c["N"]["tn"], mult=rn[1])
        out["vcm_off_n"] = e_n + self.vgs("npair", 0.9 * c["pair_n"], vsb=e_n)
        e_p = self.edge("pmir", c["P"]["tp"], mult=rp[1])
        tp = self.vdd - e_p
        yl_max = tp - self.vgs("ppair", 0.9 * c["pair_p"], vsb=e_p)
        out["vcm_off_p"] = yl_max + self.vgs("ls", c["ls"], vsb=yl_max)
        # eq. 4-5: Vsup,min = VgsN + VgsP + VdsatN + VdsatP (each at its tail's saturation edge)
        out["vsup_min"] = out["vcm_off_n"] + self.vgs("ppair", 0.9 * c["pair_p"], vsb=e_p) + e_p
        e_ls = self.edge("nmir", c["N"]["yl"], mult=rn[2])
        out["vcm_min_ls"] = e_ls + self.vgs("ls", c["ls"], vsb=e_ls)
        out["gm_t_var"] = self.gm_variation(c)
        # supply current (DR-3)
        st = self._p("st_pu").get("i_rail")
        if st is None:
            raise CannotRun(f"corner {self.corner['name']}: the fit table lacks the start-up pull-up's current")
        r_vocm = self.r_unit("0p35", sz["vocm_l"]) * sz["vocm_units"] * 2
        parts = {"bias": BIAS_BRANCHES * i, "conveyors": 2 * (sum(c["P"].values()) + 2 * c["ls"]),
                 "tias": 2 * (c["T"]["t"] + c["T"]["out"]), "startup": st, "vocm": self.vdd / r_vocm}
        out["idd_parts"] = parts
        out["idd"] = sum(parts.values())
        # gain network and budget
        out.update(self.gain_budget(c, a_ls))
        # bandwidth into 2 pF
        out.update(self.bandwidth(c))
        # offset by device class; noise
        out.update(self.offset(c, a_ls, lines))
        if noise:
            out.update(self.noise(c, a_ls))
        return out

    def level_shift(self, vcm, i_ls):
        """The level shifter's source yl at gate VCM (its body effect solved)."""
        yl = vcm - self.vgs("ls", i_ls)
        for _ in range(30):
            yl = vcm - self.vgs("ls", i_ls, vsb=max(yl, 0.0))
        return yl

    def tails(self, c, vcm):
        """(NMOS tail current, PMOS tail current, yl) at VCM: each tail device's current at
        the Vds that the pair leaves it (the fit's model, forward and reverse)."""
        rn, rp = self.sz["nmir_ratio"], self.sz["pmir_ratio"]
        pn, pp = self._p("nmir"), self._p("pmir")
        wn, wp = self.wl("nmir", rn[1]), self.wl("pmir", rp[1])
        qn, qp = self._p("npair"), self._p("ppair")
        u = self.u

        def fn(vt):
            return tail_current(pn, wn, c["N"]["tn"], vt, u) - 2 * float(fit.ids(qn, self.wl("npair"), vcm - vt, fit.VDS_FIT, vt, u))
        vt = brentq(fn, 1e-6, vcm)
        yl = self.level_shift(vcm, c["ls"])

        def fp(tp):
            return tail_current(pp, wp, c["P"]["tp"], self.vdd - tp, u) \
                - 2 * float(fit.ids(qp, self.wl("ppair"), tp - yl, fit.VDS_FIT, self.vdd - tp, u))
        tp = brentq(fp, yl, self.vdd - 1e-6)
        return tail_current(pn, wn, c["N"]["tn"], vt, u), tail_current(pp, wp, c["P"]["tp"], self.vdd - tp, u), yl

    def gm_variation(self, c):
        """(max - min) / mean of gmN + A_ls gmP over VCM 1.60-1.98 V in 20 mV steps."""
        vals = []
        for vcm in np.arange(VCM_LO, VCM_HI + 1e-9, 0.02):
            itn, itp, yl = self.tails(c, vcm)
            vals.append(self.gm("npair", itn / 2) + self.gm("ppair", itp / 2) / (1 + self.eta("ls", yl)))
        vals = np.array(vals)
        return float((vals.max() - vals.min()) / vals.mean())

    def gain_budget(self, c, a_ls):
        sz = self.sz
        ru = self.r_unit("1p41", sz["ru_l"])
        r1 = ru / sz["r1_units"]
        r2 = ru * sz["r2_units"]
        # K: the signal current from X reaches Z through the common-gate device; ISK's and the
        # follower's output conductance at F, and IBX's at X, take a share
        v_cg = self.vgs("dvcg", c["P"]["vcg"])
        v_f = v_cg - self.vgs("cg", c["cg"])
        for _ in range(30):
            v_f = v_cg - self.vgs("cg", c["cg"], vsb=max(v_f, 0.0))
        gm_cg = self.gm("cg", c["cg"]) * (1 + self.eta("cg", max(v_f, 0.0)))
        rp, rn = sz["pmir_ratio"], sz["nmir_ratio"]
        g_f = self.gds_at("nmir", c["isk"], rn[4], v_f)
        g_x = self.gds_at("pmir", c["ibx"], rp[4], self.vdd - 1.80)
        err_k = g_f / (gm_cg + g_f) + g_x * r1 / 2
        # X-node resistance: the follower inside the loop of gain Gm Ro
        gm_t = self.gm("npair", c["pair_n"]) + a_ls * self.gm("ppair", c["pair_p"])
        ro = lambda role, i: 1 / self.gds(role, i)
        par = lambda a, b: a * b / (a + b)
        ro_up = self.gm("casp", c["casp"]) * ro("casp", c["casp"]) * par(ro("pmir", c["top"]), ro("npair", c["pair_n"]))
        ro_dn = self.gm("casn", c["casn"]) * ro("casn", c["casn"]) * par(ro("nbot", c["bot"]), ro("ppair", c["pair_p"]))
        a_loop = gm_t * par(ro_up, ro_dn)
        rx = 1 / (self.gm("x", c["x"]) * (1 + a_loop))
        err_rx = 2 * rx / r1
        # TIA: two stages
        a_t = self.gm("tpair", c["t_pair"]) / (self.gds("tpair", c["t_pair"]) + self.gds("tload", c["t_pair"])) \
            * self.gm("to", c["t_out"]) / (self.gds("to", c["t_out"]) + self.gds("tmir", c["t_out"]))
        err_tia = 1 / (1 + a_t)
        err_wire = WIRE_ALLOC / r1
        err = err_k + err_rx + err_tia + err_wire
        # mismatch: the resistor units (the kit's body and head terms); K, whose error moves
        # with ISK's current (Vt mismatch of its 10 units); two conveyors average
        h, b = self.res("1p41", sz["ru_l"])
        s_res = sigma_gain_res(sigma_unit(self.k, RES_W["1p41"], sz["ru_l"], h, b), sz["r1_units"], sz["r2_units"])
        s_isk = self.k["avt_n"] / math.sqrt(sz["nmir_w"] * sz["nmir_nf"] * rn[4] * sz["nmir_l"])
        s_k = (g_f / (gm_cg + g_f)) * self.gm("nmir", c["isk"], rn[4]) * s_isk / c["isk"] / math.sqrt(2)
        return {"ru_ohm": ru, "r1_ohm": r1, "r2_ohm": r2, "err_k": err_k, "v_f": v_f, "g_isk": g_f, "g_ibx": g_x, "err_rx": err_rx, "rx_ohm": rx,
                "a_loop": a_loop, "a_tia": a_t, "err_tia": err_tia, "err_wire": err_wire, "err_total": err,
                "gain": GAIN * (1 - err), "sigma_gain_res": s_res, "sigma_gain_k": s_k,
                "sigma_gain": math.hypot(s_res, s_k)}

    def bandwidth(self, c):
        sz = self.sz
        ru = self.r_unit("1p41", sz["ru_l"])
        r2 = ru * sz["r2_units"]
        cf = self.mim(sz["cf_w"])
        cc = self.mim(sz["cc_w"])
        cz = 2.0 / 3.0 * self.k["cox"] * (sz["tpair_w"] * sz["tpair_nf"] * 1e-6) * (sz["tpair_l"] * 1e-6)
        gm1 = self.gm("tpair", c["t_pair"])
        wt = gm1 / cc
        a0 = gm1 / (self.gds("tpair", c["t_pair"]) + self.gds("tload", c["t_pair"])) \
            * self.gm("to", c["t_out"]) / (self.gds("to", c["t_out"]) + self.gds("tmir", c["t_out"]))
        f = np.logspace(3, 9, 3001)
        s = 2j * np.pi * f
        zf = r2 / (1 + s * r2 * cf)
        a = a0 / (1 + s * a0 / wt)
        h = np.abs(zf * a / (1 + a + s * cz * zf))
        below = np.flatnonzero(h < h[0] / math.sqrt(2))
        if not below.size:
            raise CannotRun(f"corner {self.corner['name']}: no -3 dB point below 1 GHz")
        return {"cf_f": cf, "cc_f": cc, "cz_f": cz, "f_rc": 1 / (2 * math.pi * r2 * cf), "gbw_tia": wt / (2 * math.pi),
                "bw": float(f[below[0]]), "peaking_db": float(20 * math.log10(h.max() / h[0]))}

    def offset(self, c, a_ls, lines=None):
        """sigma of one conveyor's input-referred offset by device class (Pelgrom, the kit's
        Vt terms; the kit models no current-factor mismatch), referred by gm ratios. Two
        views: 'layout' (each finger its own draw: sigma over the device's whole area) and
        'netlist' (one draw per device line: the kit draws once per line, whatever its m).
        LINES {role: fingers of one line}: default 1 (the library's views: a pair side or a
        mirror branch is one line of W = finger width with m = its fingers)."""
        lines = lines or {}
        sz = self.sz
        a_n, a_p = self.k["avt_n"], self.k["avt_p"]
        rp, rn = sz["pmir_ratio"], sz["nmir_ratio"]
        r1 = self.r_unit("1p41", sz["ru_l"]) / sz["r1_units"]
        gmn, gmp = self.gm("npair", c["pair_n"]), self.gm("ppair", c["pair_p"])
        gm_t = gmn + a_ls * gmp

        def sig(role, mult=1, line=True):
            """(layout, netlist) sigma Vt of one device of ROLE with MULT units."""
            kind, w, l, nf, _ = self.r[role]
            a = a_n if kind == "nfet" else a_p
            lay = a / math.sqrt(w * l * nf * mult)
            net = a / math.sqrt(w * l * lines.get(role, 1)) if line else lay
            return np.array([lay, net])

        gm_ls = self.gm("ls", c["ls"])
        s2 = math.sqrt(2)
        cls = {}
        cls["NMOS pair"] = s2 * sig("npair") * gmn / gm_t
        cls["PMOS pair"] = s2 * sig("ppair") * gmp / gm_t
        cls["level shifters"] = s2 * sig("ls", line=False) * a_ls * gmp / gm_t
        cls["level-shifter sinks"] = s2 * sig("nmir", rn[2]) * self.gm("nmir", c["ls"], rn[2]) * a_ls / gm_ls * gmp / gm_t
        cls["folded-cascode tops"] = s2 * sig("pmir", rp[2]) * self.gm("pmir", c["top"], rp[2]) / gm_t
        cls["bottom mirror"] = s2 * sig("nbot") * self.gm("nbot", c["bot"]) / gm_t
        # X stage: an output current error dI of one conveyor is d = dI R1 / 2 at the input
        g_ibx = self.gm("pmir", c["ibx"], rp[4])
        g_ibz = self.gm("pmir", c["ibz"], rp[5])
        g_isk = self.gm("nmir", c["isk"], rn[4])
        cls["X-stage source IBX"] = sig("pmir", rp[4]) * g_ibx * r1 / 2
        cls["X-stage source IBZ"] = sig("pmir", rp[5]) * g_ibz * r1 / 2
        cls["X-stage sink ISK"] = sig("nmir", rn[4]) * g_isk * r1 / 2
        # mirror references: the NMOS reference diode and its PMOS source feed ISK; the PMOS
        # reference scales IBX, IBZ and (through nref) ISK alike, IBX + IBZ - ISK = 0
        g_nsrc = self.gm("pmir", c["P"]["nref"], rp[6])
        share = c["isk"] / c["N"]["nref"]
        p_ref = (c["ibx"] + c["ibz"] - c["isk"]) / c["i"] * self.gm("pmir", c["P"]["iref"], rp[0])
        cls["mirror references"] = np.sqrt((sig("pmir", rp[6]) * g_nsrc * share) ** 2
                                           + (sig("nmir", rn[0]) * g_isk) ** 2
                                           + (sig("pmir", rp[0]) * p_ref) ** 2) * r1 / 2
        # TIA: its offset at Z is its output's; referred to the input by the gain
        g_a, g_l = self.gm("tpair", c["t_pair"]), self.gm("tload", c["t_pair"])
        cls["TIA pair and load"] = s2 * np.sqrt(sig("tpair") ** 2 + (sig("tload") * g_l / g_a) ** 2) / GAIN
        total = np.sqrt(sum(v ** 2 for v in cls.values()))
        # sigma(Vos1 - Vos2): two conveyors (and two TIAs), independent
        return {"offset_class": {k: (float(v[0]), float(v[1])) for k, v in cls.items()},
                "offset_one": (float(total[0]), float(total[1])),
                "offset_sigma": (float(s2 * total[0]), float(s2 * total[1]))}

    def noise(self, c, a_ls):
        """Input-referred noise density at 100 kHz (V/rtHz) by contributor, from the drain
        current noise of each device simulated at its bias (fit table 'noise')."""
        nz = self.f.get("noise")
        if not nz:
            raise CannotRun(f"corner {self.corner['name']}: the fit table has no noise run")
        sz = self.sz
        r1 = self.r_unit("1p41", sz["ru_l"]) / sz["r1_units"]
        r2 = self.r_unit("1p41", sz["ru_l"]) * sz["r2_units"]
        gmn, gmp = self.gm("npair", c["pair_n"]), self.gm("ppair", c["pair_p"])
        gm_t = gmn + a_ls * gmp
        gm_ls = self.gm("ls", c["ls"])
        kt4 = 4 * fit.K_B * (self.corner["temp"] + 273.15)
        i = lambda k: nz[k]
        one = {}  # one conveyor, V^2/Hz at its input
        one["input pairs"] = 2 * (i("npair") ** 2 + i("ppair") ** 2) / gm_t ** 2
        one["level shifters and sinks"] = 2 * (i("ls") ** 2 + i("ls_sink") ** 2) * (a_ls / gm_ls * gmp / gm_t) ** 2
        one["folded-cascode tops and bottom"] = 2 * (i("top") ** 2 + i("nbot") ** 2) / gm_t ** 2
        g_isk = self.gm("nmir", c["isk"], sz["nmir_ratio"][4])
        g_nref = self.gm("nmir", c["N"]["nref"], sz["nmir_ratio"][0])
        share = c["isk"] / c["N"]["nref"]
        one["X-stage sources, sink, references"] = (i("ibx") ** 2 + i("ibz") ** 2 + i("isk") ** 2
                                                    + (share * i("nref_src")) ** 2
                                                    + (g_isk / g_nref * i("nref_diode")) ** 2) * (r1 / 2) ** 2
        g_a = self.gm("tpair", c["t_pair"])
        one["TIA"] = 2 * (i("tpair") ** 2 + i("tload") ** 2) / g_a ** 2 / GAIN ** 2
        parts = {k: 2 * v for k, v in one.items()}  # both sides
        parts["R1"] = kt4 * r1
        parts["R2 (both)"] = kt4 / r2 * 2 * (r1 / 2) ** 2
        return {"noise_parts": {k: math.sqrt(v) for k, v in parts.items()},
                "noise": math.sqrt(sum(parts.values()))}


def tail_current(p, wl, i_sat, vds, u=None):
    """Current of a tail device (fit P with an output characteristic, W/L WL) biased for
    I_SAT at Vds = 1.6 V, at drain-source VDS."""
    if vds <= 0:
        return 0.0
    return i_sat * fit.output_ratio(p, i_sat / wl, vds)


def noise_devices(sz, c):
    """{name: (kind, W, L, I)} of the devices whose drain current noise the noise budget
    uses, at the currents C of one corner (W the device's whole width)."""
    rp, rn = sz["pmir_ratio"], sz["nmir_ratio"]
    pm = lambda units: sz["pmir_w"] * sz["pmir_nf"] * units
    nm = lambda units: sz["nmir_w"] * sz["nmir_nf"] * units
    return {
        "npair": ("nfet", sz["npair_w"] * sz["npair_nf"], sz["npair_l"], c["pair_n"]),
        "ppair": ("pfet", sz["ppair_w"] * sz["ppair_nf"], sz["ppair_l"], c["pair_p"]),
        "ls": ("nfet", sz["ls_w"], sz["ls_l"], c["ls"]),
        "ls_sink": ("nfet", nm(rn[2]), sz["nmir_l"], c["N"]["yl"]),
        "top": ("pfet", pm(rp[2]), sz["pmir_l"], c["top"]),
        "nbot": ("nfet", sz["nbot_w"] * sz["nbot_nf"], sz["nbot_l"], c["bot"]),
        "ibx": ("pfet", pm(rp[4]), sz["pmir_l"], c["ibx"]),
        "ibz": ("pfet", pm(rp[5]), sz["pmir_l"], c["ibz"]),
        "nref_src": ("pfet", pm(rp[6]), sz["pmir_l"], c["P"]["nref"]),
        "nref_diode": ("nfet", nm(rn[0]), sz["nmir_l"], c["N"]["nref"]),
        "isk": ("nfet", nm(rn[4]), sz["nmir_l"], c["isk"]),
        "tpair": ("nfet", sz["tpair_w"] * sz["tpair_nf"], sz["tpair_l"], c["t_pair"]),
        "tload": ("pfet", sz["tload_w"] * sz["tload_nf"], sz["tload_l"], c["t_pair"]),
    }


def sigma_unit(kitc, w, l, head, body):
    """sigma of one res_high_po unit of drawn W x L (relative): the kit's body term on the
    body, its head term on the head: (a_b / sqrt(w l))^2 (Rb/R)^2 + (a_h / sqrt(w))^2 (Rh/R)^2."""
    r = head + body
    return math.sqrt((kitc["res_body"] ** 2 / (w * l)) * (body / r) ** 2 + (kitc["res_head"] ** 2 / w) * (head / r) ** 2)


def sigma_gain_res(sigma_u, p, s):
    """sigma of the gain from the units: R1 = p units in parallel, each R2 = s in series;
    gain ~ (R2a + R2b) / R1."""
    return sigma_u * math.sqrt(1 / p + 1 / (2 * s))


def design(tt, kitc):
    """The five computed sizes, from the tt corner TT (a Corner whose sizes hold the
    choices): {name: value}, [rows of the R1 unit count table], {name: notes}."""
    out, notes = {}, {}
    # Rs of the beta multiplier for I_TARGET
    r_need = tt.rs_for(I_TARGET)
    h, b0 = tt.res("0p35", 0.0)
    _, b1 = tt.res("0p35", 1.0)
    l_exact = (r_need - h - b0) / (b1 - b0)
    out["rs_l"] = float(round(l_exact))
    notes["rs_l"] = {"r_need": r_need, "l_exact": l_exact,
                     "r_square_law": math.sqrt(2 / (tt._p("bm")["kp"] * tt.wl("bm") * I_TARGET))
                     * (1 - 1 / math.sqrt(tt.sz["bm_k"]))}
    # R1 unit count (DR-1): p units of p R1_TARGET in parallel, each R2 s = GAIN / (2 p) in series
    rows = []
    h, b0 = tt.res("1p41", 0.0)
    _, b1 = tt.res("1p41", 1.0)
    half = int(GAIN / 2)
    for p in [d for d in range(1, half + 1) if half % d == 0]:
        s = half // p
        l_exact = (p * R1_TARGET - h - b0) / (b1 - b0)
        l = float(math.ceil(l_exact))
        hh, bb = tt.res("1p41", l)
        su = sigma_unit(kitc, RES_W["1p41"], l, hh, bb)
        sg = sigma_gain_res(su, p, s)
        rows.append({"p": p, "s": s, "l_exact": l_exact, "l": l, "r_unit": hh + bb, "sigma_unit": su,
                     "sigma_gain": sg, "area": (p + 2 * s) * RES_W["1p41"] * l,
                     "ok": sg * 100 <= SIGMA_GAIN_MAX and p >= R1_UNITS_MIN})
    fit_rows = [r for r in rows if r["ok"]]
    if not fit_rows:
        raise CannotRun("no R1 unit count meets the DR-1 budget")
    best = min(fit_rows, key=lambda r: r["area"])
    out["r1_units"], out["r2_units"], out["ru_l"] = best["p"], best["s"], best["l"]
    # Cf: 1 / (2 pi R2 Cf) = F_RC_TARGET at tt
    hh, bb = tt.res("1p41", out["ru_l"])
    r2 = (hh + bb) * out["r2_units"]
    c_need = 1 / (2 * math.pi * r2 * F_RC_TARGET)
    a, bq, c0 = tt.mim_coeffs()
    side = (-bq + math.sqrt(bq * bq - 4 * a * (c0 - c_need))) / (2 * a)
    out["cf_w"] = round(float(side), 1)
    notes["cf_w"] = {"c_need": c_need, "side_exact": float(side), "r2": r2}
    return out, rows, notes
