from drubank.plans import RUN_PAST, WINDOW_CHARGES, CharacterisationError, Request, level, when, window_charges


def capacitance(characteriser, cell, pin, side):
    return capacitances(characteriser, cell, [(pin, side)])[0]


def capacitances(characteriser, cell, requests):
    return characteriser.drive(capacitance_plan(characteriser, cell, requests))


def capacitance_window(characteriser, start=1e-9):
    ramp = characteriser.ramp(characteriser.settings["capacitance_slew"])
    t1 = start + ramp + 3e-9
    end = t1 + ramp + 3e-9
    return {"ramp": ramp, "start": start, "stop": end + RUN_PAST, "rise_from": start - 0.05e-9,
            "rise_to": t1, "fall_from": t1, "fall_to": end}


def capacitance_figure(characteriser, title, output, values):
    vdd = characteriser.corner.vdd
    if values["output"] > 0.1 * vdd:
        raise CharacterisationError(f"{title}: {output} moved to {values['output']} V")
    rise_charge, fall_charge = window_charges(values)
    rise, fall = -rise_charge / vdd, fall_charge / vdd
    if not (rise > 0 and fall > 0):
        raise CharacterisationError(f"{title}: charge gives {rise} F rising and {fall} F falling")
    return {"rise_capacitance": rise, "fall_capacitance": fall}


def capacitance_plan(characteriser, cell, requests):
    vdd = characteriser.corner.vdd
    window = capacitance_window(characteriser)
    t0, ramp, stop = window["start"], window["ramp"], window["stop"]
    context = {"inputs": cell.inputs, "output": cell.output}
    groups = []
    for pin, side in requests:
        pwl = {p: f"0 {level(side.get(p, 0), vdd)} {stop} {level(side.get(p, 0), vdd)}" for p in cell.inputs}
        pwl[pin] = f"0 0 {t0} 0 {t0 + ramp} {vdd} {window['rise_to']} {vdd} {window['rise_to'] + ramp} 0 {stop} 0"
        trial = {"pin": pin, "side": when(side), "pwl": pwl, "stop": stop,
                 **{key: window[key] for key in ("rise_from", "rise_to", "fall_from", "fall_to")}}
        title = f"capacitance {cell.full_name} {pin} with {when(side)}"
        groups.append(Request("capacitance", cell, title, [trial], context, WINDOW_CHARGES + ["output"], ()))
    figures = []
    for (_, side), group, [values] in zip(requests, groups, (yield groups)):
        figures.append({**capacitance_figure(characteriser, group.title, cell.output, values), "when": when(side)})
    return figures
