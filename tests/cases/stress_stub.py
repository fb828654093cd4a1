from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONTROL = ROOT / "benches" / "outphase" / "stress.ctl"
CYCLES = 14           # in place of the bench's 120 at 0.5 ps, since the stub's sines are steady from the start
STEP = "1e-12"


def profile(bumps):
    """A .param expression in theta: 0.5 V plus a bump of (height, centre deg, width deg) repeated every 180 deg."""
    terms = [f"{height}*exp(-pwr((theta-({centre + shift:g}))/{width},2))"
             for height, centre, width in bumps for shift in (-180, 0, 180)]
    return "0.5+" + "+".join(terms) if terms else "0.5"


def deck(lead, lag):
    """The stress deck's control script around a stub of the testbench.

    Each branch's lower gate is a sine whose amplitude follows theta as lead or lag gives it, and every other
    stack node and every bias generator node is held at 0 V, so the worst terminal voltage at an angle is known
    beforehand.
    """
    control = CONTROL.read_text()
    for old, new in (("set cycles = 120\n", f"set cycles = {CYCLES}\n"), ("set step = 0.5e-12\n", f"set step = {STEP}\n")):
        assert control.count(old) == 1
        control = control.replace(old, new)
    return f"""stub of the outphasing testbench for the stress sweep
.param f0=10e9 theta=90 offset_db=0 supply_h=0.5n
.param amp_lead={{{profile(lead)}}}
.param amp_lag={{{profile(lag)}}}
Vsupply supply 0 1.2
Lsupply supply vdd {{supply_h}}
Rsupply vdd 0 24
Vin_lead in_lead 0 sin(0 0.1 {{f0}} 0 0 {{theta}})
Vin_lag in_lag 0 sin(0 0.1 {{f0}} 0 0 {{-theta}})
Rin_lead in_lead 0 50
Rin_lag in_lag 0 50
Vout out 0 sin(0 1 {{f0}})
Rload out 0 50
xdut stub_cell
.subckt stub_branch drain amp=1
Vgate gate_lower 0 sin(0 {{amp}} {{f0}})
Vmid mid 0 0
Vupper gate_upper 0 0
Vdrain drain 0 0
.ends
Vbias vbias 0 0
.subckt stub_bias
Vstack stack_mid 0 0
.ends
.subckt stub_cell
xlead drain_lead stub_branch amp={{amp_lead}}
xlag drain_lag stub_branch amp={{amp_lag}}
Vupper upper 0 0
xbias stub_bias
.ends
.control
set search = 2
set available_dbm = 4.24
{control}.endc
.end
"""
