"""Residual drift of a trim made at 27 C"""

from .ngspice import ROOT, SimulationError, bench_body, header_at, read_values, run_deck, run_main, signoff_environment

TRIM_TEMPERATURE = 27
TEMPERATURES = {"cold": -20, "hot": 85}
CODE_PINS = ("c0", "c1", "c2", "c3", "f0", "f1", "f2", "f3")


def residual_deck(header, netlist, bits):
    sources = "\n".join(f"V{pin} {pin}_drive 0 {{vdd * {bit}}}" for pin, bit in zip(CODE_PINS, bits))
    temperatures = "\n".join(f"option temp={temperature}\nop\nlet residual_{name} = i(Vdump_src) * 1e6\n"
                             f"echo \"residual_{name}_ua = $&residual_{name}\""
                             for name, temperature in TEMPERATURES.items())
    return f"""* Residual at fixed codes
{header}.include "{netlist}"
.include {ROOT}/benches/channel_conditions.inc
.param vref=1.15 isensor=65u

* input dumped, Cf in reset
Vrst_drive rst_drive 0 {{vdd}}
Vswin_drive swin_drive 0 0
Vflip_drive flip_drive 0 0
Vstrobe_drive strobe_drive 0 0
Vfast_drive fast_drive 0 0
{sources}

.control
set num_threads=1
{temperatures}
.endc
.end
"""


def drift(residuals):
    """Largest residual magnitude away from the trim temperature."""
    if not residuals or any(residual is None or residual != residual for residual in residuals):
        raise SimulationError("a residual is missing")
    return max(abs(residual) for residual in residuals)


def code_bits(coarse, fine):
    if not all(float(code).is_integer() and 0 <= code <= 15 for code in (coarse, fine)):
        raise SimulationError(f"codes {coarse}, {fine} are not 4-bit integers")
    coarse, fine = int(coarse), int(fine)
    return [coarse >> bit & 1 for bit in range(4)] + [fine >> bit & 1 for bit in range(4)]


def main():
    folder, header, netlist = signoff_environment()

    # trim at 27 C
    trim = f"* Trim at {TRIM_TEMPERATURE} C\n{header_at(header, TRIM_TEMPERATURE)}.include \"{netlist}\"\n"
    values = read_values(run_deck(folder / "trim.sp", trim + bench_body(ROOT / "benches/trim.sp") + ".end\n"))
    if not {"coarse", "fine", "residual_signed_ua"} <= values.keys():
        raise SimulationError("the trim printed no codes or residual")
    print(f"coarse = {values['coarse']:g}\nfine = {values['fine']:g}")
    print(f"residual_27_ua = {values['residual_signed_ua']:.4f}")

    # same codes at the ends of the range
    deck = residual_deck(header_at(header, TRIM_TEMPERATURE), netlist, code_bits(values["coarse"], values["fine"]))
    printed = read_values(run_deck(folder / "residual.sp", deck))
    residuals = [printed.get(f"residual_{name}_ua") for name in TEMPERATURES]
    worst = drift(residuals)
    for name, residual in zip(TEMPERATURES, residuals):
        print(f"residual_{name}_ua = {residual:.4f}")
    print(f"drift_ua = {worst:.4f}")


if __name__ == "__main__":
    run_main(main)
