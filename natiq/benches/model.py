# ---------------------------------------------------------------------------
# natiq/benches/model.py  block characterisation and the loop model
# ---------------------------------------------------------------------------
import numpy as np
from scipy.optimize import least_squares

from natiq import kit, loop, ngspice

BANDS = list(range(16))
PUMP_CODES = [1, 8, 16, 24, 31]
FILTER_NOMINAL = loop.Filter(r1=10.4e3, r2=7.4e3, c1=2.9e-12, c2=86e-12, c3=0.5e-12)


# ---------------------------------------------------------------- filter at the corner
def filter_response(folder):
    """Transimpedance from the pump node to vctrl of the filter cell, by AC analysis."""
    body = """
vsupply vdd 0 {vdd}
xfilter vdd 0 in out 0 0 loop_filter
iinject 0 in dc 0 ac 1
.ac dec 20 1e3 1e9
.control
run
wrdata filter_ac.txt v(out)
.endc
"""
    ngspice.simulate(folder, "filter_ac", body, ["loop_filter"])
    data = np.loadtxt(folder / "filter_ac.txt", ndmin=2)
    if data.shape[1] != 3:
        raise ngspice.SimulationError("filter_ac.txt has the wrong columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def fitted_filter(frequency, response):
    """Nominal values scaled by one resistor and one capacitor factor, fitted to the cell's response."""
    s = 2j * np.pi * frequency

    def error(factors):
        model = FILTER_NOMINAL.scaled(factors[0], factors[1])
        ratio = model.impedance(s) * model.transfer(s) / response
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    fit = least_squares(error, [1.0, 1.0], bounds=([0.5, 0.5], [2.0, 2.0]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.1:
        raise ngspice.SimulationError(f"the filter cell does not fit its nominal form (worst {np.max(np.abs(fit.fun)):.3f})")
    return FILTER_NOMINAL.scaled(*fit.x), fit.x


# ---------------------------------------------------------------- pump current by code
def pump_currents(folder):
    """Mean of up and down currents at mid-rail for a few codes, by DC runs of bias and pump."""
    body = f"""
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en ib_pump ib1 ib2 ib3 bias
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
{"".join(f"vcode{bit} icode{bit} 0 0{chr(10)}" for bit in range(5))}
xpump vdd 0 ib_pump up upb dn dnb icode4 icode3 icode2 icode1 icode0 out pump
vout out 0 {{vdd/2}}
.control
{chr(10).join(_pump_steps())}
.endc
"""
    text = ngspice.simulate(folder, "pump_dc", body, ["bias", "pump"])
    values = ngspice.measures(text)
    up = np.array([values[f"up{code}"] for code in PUMP_CODES])
    down = np.array([-values[f"dn{code}"] for code in PUMP_CODES])
    if np.any(up <= 0) or np.any(down <= 0):
        raise ngspice.SimulationError(f"the pump gives no current in one direction: up {up}, down {down}")
    mean = (up + down) / 2
    return np.interp(np.arange(32), PUMP_CODES, mean, left=0.0) * (np.arange(32) > 0), mean


def _pump_steps():
    supply = kit.vdd()
    for code in PUMP_CODES:
        for bit in range(5):
            yield f"alter vcode{bit} dc = {supply if code >> bit & 1 else 0}"
        yield f"alter vup dc = {supply}"
        yield "alter vupb dc = 0"
        yield "op"
        yield f"let up{code} = i(vout)"
        yield f"print up{code}"
        yield "alter vup dc = 0"
        yield f"alter vupb dc = {supply}"
        yield f"alter vdn dc = {supply}"
        yield "alter vdnb dc = 0"
        yield "op"
        yield f"let dn{code} = i(vout)"
        yield f"print dn{code}"
        yield "alter vdn dc = 0"
        yield f"alter vdnb dc = {supply}"


# ---------------------------------------------------------------- model
def run(folder, channel, hop):
    from natiq.benches import vco
    supply = kit.vdd()
    oscillator = vco.characterise(folder, BANDS, [0.35, supply / 2, 1.45], name="bands")
    curves = {band: oscillator["results"][band]["curve"] for band in BANDS}
    kvco = np.array([oscillator["kvco"][band] for band in BANDS])

    frequency, response = filter_response(folder)
    corner_filter, factors = fitted_filter(frequency, response)
    corner_filter = corner_filter.loaded(oscillator["capacitance"])
    nominal = FILTER_NOMINAL.loaded(oscillator["capacitance"])
    currents, measured = pump_currents(folder)

    result = loop.sweep(lambda band, v: float(curves[band](v)), kvco, corner_filter, currents,
                        vdd=supply, nominal_filter=nominal)
    ngspice.emit("resistor_factor", factors[0])
    ngspice.emit("capacitor_factor", factors[1])
    ngspice.emit("varactor_pf", oscillator["capacitance"] * 1e12, "pF")
    ngspice.emit("pump_ua_code16", measured[PUMP_CODES.index(16)] * 1e6, "uA")
    ngspice.emit("bandwidth_min_mhz", result.bandwidth_low / 1e6, "MHz, model")
    ngspice.emit("bandwidth_max_mhz", result.bandwidth_high / 1e6, "MHz, model")
    ngspice.emit("phase_margin_deg", result.phase_margin_min, "deg, model")
