from hyadb.headroom import operating_margins

NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
CORNERS = [("ss", -20), ("ff", 85)]
WINNERS = [10e-9, 100e-9, 300e-9]

# PMOS form: input pfet M1 on vdd, nfet follower M2, pfet follower M3, nfet cell bias
PMOS = f"""
.subckt cell va vc vdd bias vss
XM1 va vc vdd vdd {PFET} L=8 W=4
XM2 vdd va vb vss {NFET} L=2 W=4
XM3 vss vb vc vdd {PFET} L=2 W=8
XMB vb bias vss vss {NFET} L=4 W=2
.ends
IBC vdd bias 20n
XBC bias bias 0 0 {NFET} L=4 W=2
ITAIL tail 0 100n
XTD tail tail vdd vdd {PFET} L=4 W=2
XMT vc tail vdd vdd {PFET} L=4 W=2
"""

# NMOS form: the same cell with every device flipped
NMOS = f"""
.subckt cell va vc vdd bias vss
XM1 va vc vss vss {NFET} L=8 W=4
XM2 vss va vb vdd {PFET} L=2 W=4
XM3 vdd vb vc vss {NFET} L=2 W=8
XMB vb bias vdd vdd {PFET} L=4 W=2
.ends
IBC bias 0 20n
XBC bias bias vdd vdd {PFET} L=4 W=2
ITAIL vdd tail 100n
XTD tail tail 0 0 {NFET} L=4 W=2
XMT vc tail 0 0 {NFET} L=4 W=2
"""


def margins(form, process, temperature, winner):
    inputs = [winner] + [0.6 * winner * share for share in (1, 0.5, 0.3, 0.2, 0.1)]
    if form is PMOS:
        sources = [f"I{k} in{k} 0 {value:.4e}" for k, value in enumerate(inputs, 1)]
        kinds = {"xc1.xm1": "p", "xc1.xm2": "n", "xc1.xm3": "p", "xc1.xmb": "n", "xmt": "p"}
    else:
        sources = [f"I{k} vdd in{k} {value:.4e}" for k, value in enumerate(inputs, 1)]
        kinds = {"xc1.xm1": "n", "xc1.xm2": "p", "xc1.xm3": "n", "xc1.xmb": "p", "xmt": "n"}
    cells = [f"XC{k} in{k} vc vdd bias 0 cell" for k in range(1, 7)]
    circuit = "\n".join(["VDD vdd 0 1.2", form, *cells, *sources])
    return operating_margins(circuit, kinds, process, temperature)


for name, form in (("PMOS", PMOS), ("NMOS", NMOS)):
    for process, temperature in CORNERS:
        for winner in WINNERS:
            margin = margins(form, process, temperature, winner)
            device = min(margin, key=margin.get)
            print(f"{name} {process} {temperature:4d} C {winner * 1e9:4.0f} nA: "
                  f"least margin {1e3 * margin[device]:7.0f} mV at {device}")
