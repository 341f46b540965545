"""bora_ctrl, cycle by cycle: a register-for-register copy of the logic. Each reference cycle k:

    seq.edge(write)          # REF rising edge k: the registers take their next values
    ctl = seq.controls()     # the logic's outputs over cycle k
    cyc = loop.cycle(ctl)    # the loop over cycle k
    seq.sample(cyc)          # REF falling edge k: FB count and lock window sampled

Fractional mode (FRAC != 0 at the last restart): the controls carry FRAC, the dither and the
modulator's reset, the lock window is REF's level at FB's last rise (not LKW), the search counts
over FW x W, keeps c+1 between two bands unless c counted the window exactly, and a relock runs
the whole search.
"""

from __future__ import annotations

from dataclasses import dataclass

from bora.pkg import SEQ_NAMES, PkgError, read_pkg
from model.loopsim import Controls, Cycle


# the fractional mode's registers and bits besides SEQ_NAMES
FRAC_NAMES = ("AW", "A_FRACL", "A_FRACH", "C_DOFF", "S_FRACEN", "FW")
NEED = SEQ_NAMES + FRAC_NAMES


class SeqError(ValueError):
    """A register access or a cycle the logic cannot take."""


@dataclass
class Outs:
    """The logic's outputs besides the analog controls."""
    locked: bool
    lol: bool
    ckoen: bool
    state: int


def clog2(x: int) -> int:
    """Bits to hold 0..x-1 (SystemVerilog $clog2)."""
    return max(0, (int(x) - 1).bit_length())


class Seq:
    """The logic after reset. pkg: the package's constants (read from rtl/ if None); raises
    bora.pkg.PkgError if one is missing."""

    def __init__(self, pkg: dict[str, int] | None = None, fref: float = 250e6):
        k = read_pkg(need=NEED) if pkg is None else dict(pkg)
        missing = [n for n in NEED if n not in k]
        if missing:
            raise PkgError(f"the logic's constants lack {', '.join(missing)}")
        self.k = k
        self.tref = 1.0 / fref
        self.cw = clog2(4 * k["FW"] * k["W"])
        self.cmod = 1 << self.cw
        self.dtop = (1 << clog2(k["FW"] * k["TOL"] + 2)) - 1    # |c - w| held up to this
        self.naddr = 1 << k["AW"]
        self._reset()

    # ------------------------------------------------------------------ state

    def _reset(self) -> None:
        k = self.k
        self.state = k["Q_OFF"]
        self.tmr = 0
        self.cnting = False
        self.sp = k["K_BIN"]
        self.trim = 8
        self.code = 0
        self.bitm = 8
        self.kd = 0
        self.kv = False
        self.st = 0
        self.lk = False
        self.gd = 0
        self.nw = 0
        self.ub = 0
        self.sum = 0
        self.en_r = True
        self.ar_r = True
        self.ovr_r = False
        self.ndiv = k["N_RST"]
        self.frac = 0
        self.doff = False              # dither off as written
        self.dith = True               # dither on, taken at the restart
        self.fracen = False            # FRAC != 0 at the restart
        self.bov = 0
        self.icp = k["ICP_RST"]
        self.lol = False
        self.done = False
        self.locked = False
        self.ckoen = False
        self.err = 0
        # falling-edge samples and the FB counter
        self.gs1 = self.gs2 = 0
        self.lk1 = self.lk2 = False
        self.fb_total = 0
        self.rhi = False               # REF at FB's last rise

    # ------------------------------------------------------------------ outputs

    def p_ext(self) -> tuple[int, bool]:
        """The divider's pins: N = 16 + P with EXT low, 8 + P with EXT high."""
        return (self.ndiv - 8, True) if self.ndiv < 16 else (self.ndiv - 16, False)

    def sdm_run(self) -> bool:
        """The modulator out of reset: fractional mode, SEARCH on."""
        k = self.k
        return self.fracen and self.state in (k["Q_SEARCH"], k["Q_CLOSE"], k["Q_WAIT"],
                                              k["Q_LOCKED"])

    def controls(self) -> Controls:
        """The analog controls over the present cycle; FRAC and the dither as the defaults in
        integer mode, where nothing takes them."""
        k = self.k
        s = self.state
        return Controls(en=s != k["Q_OFF"], trim=self.trim,
                        pre=s in (k["Q_BIAS"], k["Q_SEARCH"]),
                        cp_en=s in (k["Q_CLOSE"], k["Q_WAIT"], k["Q_LOCKED"]),
                        icp=self.icp, n=self.ndiv, frac=self.frac if self.fracen else 0,
                        dither=self.dith or not self.fracen, fracen=self.fracen,
                        sdm_run=self.sdm_run())

    def outs(self) -> Outs:
        return Outs(self.locked, self.lol, self.ckoen, self.state)

    def read(self, addr: int) -> int:
        """The register port's read data at addr."""
        k = self.k
        if addr == k["A_CTRL"]:
            return ((self.en_r << k["C_EN"]) | (self.ar_r << k["C_AR"])
                    | (self.ovr_r << k["C_OVR"]) | (self.doff << k["C_DOFF"]))
        if addr == k["A_NDIV"]:
            return self.ndiv
        if addr == k["A_BAND"]:
            return (self.bov << 4) | self.trim
        if addr == k["A_ICP"]:
            return self.icp
        if addr == k["A_STATUS"]:
            return ((self.locked << k["T_LOCKED"]) | (self.lol << k["T_LOL"])
                    | (self.done << k["T_DONE"]) | ((self.err != 0) << k["T_ERR"])
                    | (self.trim << k["T_BAND"]))
        if addr == k["A_ERR"]:
            return self.err
        if addr == k["A_STATE"]:
            return self.state | (self.fracen << k["S_FRACEN"])
        if addr == k["A_FRACL"]:
            return self.frac & 0xFF
        if addr == k["A_FRACH"]:
            return self.frac >> 8
        if 0 <= addr < self.naddr:
            return 0
        raise SeqError(f"register address {addr} outside 0..{self.naddr - 1}")

    # ------------------------------------------------------------------ cycle

    def sample(self, cyc: Cycle) -> None:
        """REF falling edge of the cycle that cyc describes; then its remaining FB edges. REF is
        high from t_ref to the falling edge; FB edges before t_ref (after a REF delay) read it
        low. gs2 is the logic's rising-edge flip-flop after gs1: at every rising edge it holds
        what it takes here."""
        half = cyc.t_ref + 0.5 * self.tref
        early = [t for t in cyc.fb if t < half]
        if early:
            self.rhi = cyc.t_ref <= early[-1]
        self.gs2 = self.gs1
        self.gs1 = (self.fb_total + len(early)) % self.cmod
        self.lk2 = self.lk1
        self.lk1 = self.rhi if self.fracen else bool(cyc.lkw)
        if len(cyc.fb) > len(early):
            self.rhi = False                # REF low from its falling edge on
        self.fb_total += len(cyc.fb)

    def _dist(self, c: int, w: int) -> int:
        return min(abs(c - w), self.dtop)

    def edge(self, write: tuple[int, int] | None = None) -> None:
        """REF rising edge: every register takes its next value; write is (addr, data) on the
        register port, or None. Raises SeqError on an address or data out of range."""
        k = self.k
        W = k["W"]
        if write is not None:
            addr, data = write
            if not (0 <= addr < self.naddr and 0 <= data < 256):
                raise SeqError(f"register write {write!r} out of range")
        o = dict(self.__dict__)        # the registers before the edge
        nx = self.__dict__              # their next values, written in place
        fbn = o["gs2"]
        cnt = (fbn - o["st"]) % self.cmod
        tdone = o["tmr"] == 0
        lk_a = o["lk"] or o["lk2"]
        wc = k["FW"] * W if o["fracen"] else W          # the search's window
        under = cnt <= wc
        go_bias = go_relock = go_close = False

        if write is not None:
            addr, data = write
            if addr == k["A_STATUS"] and (data >> k["T_LOL"]) & 1:
                nx["lol"] = False
            if addr == k["A_ERR"]:
                nx["err"] = o["err"] & ~data & 0xF

        s = o["state"]
        if s == k["Q_OFF"]:
            if o["en_r"]:
                go_bias = True
        elif s == k["Q_BIAS"]:
            if not tdone:
                nx["tmr"] = o["tmr"] - 1
            else:
                nx["state"] = k["Q_SEARCH"]
                nx["cnting"] = False
                nx["tmr"] = k["S0"] - 1
        elif s == k["Q_SEARCH"]:
            if not tdone:
                nx["tmr"] = o["tmr"] - 1
            elif not o["cnting"]:
                nx["cnting"] = True
                nx["st"] = fbn
                nx["tmr"] = wc - 1
            else:
                nx["cnting"] = False
                nx["tmr"] = k["S"] - 1
                if cnt < wc // 2:
                    nx["err"] |= 1 << k["E_RUN"]
                    go_bias = True
                else:
                    fin, fchk, fcode, fd = False, True, o["code"], o["kd"]
                    dc = self._dist(cnt, wc)
                    sp = o["sp"]
                    if sp == k["K_BIN"]:
                        code_k, kd_k, kv_k = o["code"], o["kd"], o["kv"]
                        if under:
                            code_k, kd_k, kv_k = o["trim"], dc, True
                        nx["code"], nx["kd"], nx["kv"] = code_k, kd_k, kv_k
                        if o["bitm"] != 1:
                            nx["bitm"] = o["bitm"] >> 1
                            nx["trim"] = code_k | (o["bitm"] >> 1)
                        elif code_k == 15:
                            fin, fcode, fd = True, code_k, kd_k
                        elif not kv_k:
                            nx["sp"] = k["K_ZERO"]
                            nx["trim"] = 0
                        else:
                            nx["sp"] = k["K_UP"]
                            nx["trim"] = code_k + 1
                    elif sp == k["K_ZERO"]:                 # kv: code 0 at or under
                        nx["kd"], nx["kv"] = dc, under
                        nx["sp"] = k["K_UP"]
                        nx["trim"] = 1
                    elif sp == k["K_UP"]:
                        fin = True
                        if o["fracen"] and o["kv"] and not under:   # c + 1 unless c exact
                            up = o["kd"] != 0
                        else:                                       # c + 1 if nearer
                            up = dc < o["kd"]
                        if up:
                            fcode, fd = o["code"] + 1, dc
                    elif sp == k["K_RL"]:
                        code_k, kd_k, kv_k = o["code"], o["kd"], o["kv"]
                        if not o["kv"] or dc < o["kd"]:
                            code_k, kd_k, kv_k = o["trim"], dc, True
                        nx["code"], nx["kd"], nx["kv"] = code_k, kd_k, kv_k
                        last = o["trim"] == 15 or o["trim"] == (o["bitm"] + 1) % 16
                        if not last:
                            nx["trim"] = o["trim"] + 1
                        elif kd_k <= 1:
                            fin, fcode, fd = True, code_k, kd_k
                        else:
                            nx["sp"] = k["K_BIN"]
                            nx["code"] = 0
                            nx["bitm"] = 8
                            nx["kv"] = False
                            nx["trim"] = 8
                    else:                                   # K_OVR
                        fin, fchk, fcode = True, False, o["trim"]
                    if fin:
                        tol = k["FW"] * k["TOL"] if o["fracen"] else k["TOL"]
                        if fchk and fd > tol:
                            nx["err"] |= 1 << k["E_CAL"]
                            go_bias = True
                        else:
                            nx["state"] = k["Q_CLOSE"]
                            nx["trim"] = fcode
                            nx["done"] = True
        elif s == k["Q_CLOSE"]:
            go_close = True
        elif s in (k["Q_WAIT"], k["Q_LOCKED"]):
            if not tdone:
                nx["tmr"] = o["tmr"] - 1
                nx["lk"] = lk_a
            else:
                nx["st"] = fbn
                nx["tmr"] = W - 1
                nx["lk"] = False
                good = cnt == W and not lk_a
                if s == k["Q_WAIT"]:
                    if good and o["gd"] == k["L"] - 1:
                        nx["state"] = k["Q_LOCKED"]
                        nx["locked"] = True
                        nx["ckoen"] = True
                        nx["sum"] = 0
                        nx["ub"] = 0
                    else:
                        nx["gd"] = o["gd"] + 1 if good else 0
                        if o["nw"] == k["TW"] - 1:
                            nx["lol"] = True
                            nx["err"] |= 1 << k["E_LOCK"]
                            nx["nw"] = 0
                            nx["gd"] = 0
                            go_relock = o["ar_r"]
                        else:
                            nx["nw"] = o["nw"] + 1
                else:
                    sum_a = o["sum"] + cnt - W
                    # nonzero at two window ends, or LKW in the window (a slip won back inside it)
                    if (sum_a != 0 and o["sum"] != 0) or lk_a:
                        nx["lol"] = True
                    persist = abs(sum_a) >= 2 or (not good and o["ub"] == k["P"] - 1)
                    if persist:
                        nx["lol"] = True
                        nx["err"] |= 1 << k["E_LOCK"]
                        nx["locked"] = False
                        nx["ckoen"] = False         # AR clear too: no CKO in WAIT
                        if o["ar_r"]:
                            go_relock = True
                        else:
                            nx["state"] = k["Q_WAIT"]
                            nx["gd"] = 0
                            nx["nw"] = 0
                    else:
                        nx["sum"] = 0 if good else sum_a
                        nx["ub"] = 0 if good else o["ub"] + 1
        else:
            nx["state"] = k["Q_OFF"]

        if write is not None:
            addr, data = write
            if addr == k["A_CTRL"]:
                nx["en_r"] = bool((data >> k["C_EN"]) & 1)
                nx["ar_r"] = bool((data >> k["C_AR"]) & 1)
                nx["ovr_r"] = bool((data >> k["C_OVR"]) & 1)
                nx["doff"] = bool((data >> k["C_DOFF"]) & 1)
            elif addr == k["A_NDIV"]:          # N + FRAC/2^16 above N_MAX refused
                if k["N_MIN"] <= data <= k["N_MAX"] and not (data == k["N_MAX"] and o["frac"]):
                    nx["ndiv"] = data
                    if o["en_r"]:
                        go_bias = True
                else:
                    nx["err"] |= 1 << k["E_N"]
            elif addr in (k["A_FRACL"], k["A_FRACH"]):
                if o["ndiv"] == k["N_MAX"] and data:
                    nx["err"] |= 1 << k["E_N"]
                else:
                    if addr == k["A_FRACL"]:
                        nx["frac"] = (o["frac"] & 0xFF00) | data
                    else:
                        nx["frac"] = (o["frac"] & 0x00FF) | (data << 8)
                    if o["en_r"]:
                        go_bias = True
            elif addr == k["A_BAND"]:
                nx["bov"] = (data >> 4) & 0xF
            elif addr == k["A_ICP"]:
                nx["icp"] = data & 3

        if go_close:
            nx["state"] = k["Q_WAIT"]
            nx["st"] = fbn
            nx["tmr"] = W - 1
            nx["lk"] = False
            nx["gd"] = 0
            nx["nw"] = 0
        if go_relock:
            nx["state"] = k["Q_SEARCH"]
            nx["cnting"] = False
            nx["tmr"] = k["B"] - 1            # VCTRL may start at a rail
            nx["locked"] = False
            nx["ckoen"] = False
            nx["done"] = False
            nx["kv"] = False
            nx["code"] = 0
            nx["bitm"] = o["trim"]
            if o["ovr_r"]:
                nx["sp"] = k["K_OVR"]
                nx["trim"] = o["bov"]
            elif o["fracen"]:                  # the whole search, its choice kept
                nx["sp"] = k["K_BIN"]
                nx["bitm"] = 8
                nx["trim"] = 8
            else:
                nx["sp"] = k["K_RL"]
                nx["trim"] = max(o["trim"] - 1, 0)
        if go_bias:
            nx["state"] = k["Q_BIAS"]
            nx["tmr"] = k["B"] - 1
            nx["cnting"] = False
            nx["locked"] = False
            nx["ckoen"] = False
            nx["done"] = False
            nx["kv"] = False
            nx["code"] = 0
            nx["bitm"] = 8
            nx["sp"] = k["K_OVR"] if o["ovr_r"] else k["K_BIN"]
            nx["trim"] = o["bov"] if o["ovr_r"] else 8
            nx["fracen"] = nx["frac"] != 0    # the mode changes only here
            nx["dith"] = not nx["doff"]
        if write is not None and write[0] == k["A_CTRL"] and not (write[1] >> k["C_EN"]) & 1:
            nx["state"] = k["Q_OFF"]
            nx["locked"] = False
            nx["ckoen"] = False
            nx["done"] = False
