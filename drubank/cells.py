from dataclasses import dataclass, field


@dataclass(frozen=True)
class ClockGate:
    name: str
    ports: tuple
    inputs: tuple
    kind: str
    statetable_inputs: str
    statetable: str
    attributes: dict = field(default_factory=dict)
    output: str = "GCLK"
    clock: str = "CLK"
    enable: str = "GATE"
    test: str = None

    @property
    def full_name(self):
        return f"sky130_fd_sc_hd__{self.name}"

    def latch(self, levels):
        return any(levels.get(pin, 0) for pin in (self.enable, self.test) if pin)


SDLCLKP_1 = ClockGate(
    name="sdlclkp_1",
    ports=("CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"),
    inputs=("CLK", "GATE", "SCE"),
    kind="latch_posedge_precontrol",
    statetable_inputs="CLK GATE SCE",
    statetable="L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N",
    attributes={"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin",
                "SCE": "clock_gate_test_pin", "GCLK": "clock_gate_out_pin"},
    test="SCE",
)

DLCLKP_4 = ClockGate(
    name="dlclkp_4",
    ports=("CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"),
    inputs=("CLK", "GATE"),
    kind="latch_posedge",
    statetable_inputs="CLK GATE",
    statetable="L L : - : L, L H : - : H, H - : - : N",
    attributes={"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin",
                "GCLK": "clock_gate_out_pin"},
)

CELLS = {cell.name: cell for cell in (SDLCLKP_1, DLCLKP_4)}


def clock_gate(name):
    short = name.removeprefix("sky130_fd_sc_hd__")
    if short not in CELLS:
        raise KeyError(f"no cell description for {name}; known cells are {', '.join(CELLS)}")
    return CELLS[short]
