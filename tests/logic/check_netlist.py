#!/usr/bin/env python3
import itertools
import json
import re
import sys


def read_cells(liberty, kinds):
    """Return {cell: (is_flop, {output pin: function})} from the Liberty file."""
    text = open(liberty).read()
    cells = {}
    for kind in kinds:
        start = text.find(f'cell ("{kind}")')
        if start < 0:
            sys.exit(f"{kind} is not in the Liberty file")
        end = text.find("\n    cell (", start + 1)
        block = text[start:end if end > 0 else len(text)]
        outputs = {}
        for pin, body in re.findall(r'\n        pin \("(\w+)"\) \{(.*?)\n        \}', block, re.S):
            if 'direction : "output"' in body:
                function = re.search(r'\n            function : "([^"]*)"', body)
                outputs[pin] = function.group(1) if function else None
        cells[kind] = (re.search(r"\n        ff \(", block) is not None, outputs)
    return cells


def evaluate(function, values):
    expression = re.sub(r"!\s*(\w+)", r"(not \1)", function)
    expression = expression.replace("!(", "not (").replace("&", " and ").replace("|", " or ")
    return bool(eval(expression, {}, dict(values)))


def main():
    netlist, liberty = sys.argv[1], sys.argv[2]
    module = json.load(open(netlist))["modules"]["umasar_sar"]
    cells = read_cells(liberty, {cell["type"] for cell in module["cells"].values()})
    ports = {name: port["bits"] for name, port in module["ports"].items()}

    drivers = {}
    for name, cell in module["cells"].items():
        for pin in cells[cell["type"]][1]:
            for bit in cell["connections"].get(pin, []):
                drivers[bit] = (name, pin)

    failures = 0
    gates = 0

    def fail(message):
        nonlocal failures
        failures += 1
        print(f"FAIL {message}")

    def driver(port, index):
        bit = ports[port][index]
        if bit not in drivers:
            fail(f"{port}[{index}] has no driver")
            return None, None, bit
        name, pin = drivers[bit]
        return module["cells"][name], pin, bit

    for pair in range(9):
        # M through one buffer on each side, both from the same sequencer flop
        sources = []
        middles = []
        for side in ("P", "N"):
            cell, pin, middle = driver(f"SW{side}_M", pair)
            middles.append(middle)
            if not cell:
                continue
            if cells[cell["type"]][0] or cells[cell["type"]][1][pin] != "(A)":
                fail(f"SW{side}_M[{pair}] is not a buffer")
                continue
            source = cell["connections"]["A"][0]
            sources.append(source)
            if source not in drivers or not cells[module["cells"][drivers[source][0]]["type"]][0]:
                fail(f"SW{side}_M[{pair}]'s buffer is not driven by a flip-flop")
        if len(sources) == 2 and sources[0] != sources[1]:
            fail(f"SWP_M[{pair}] and SWN_M[{pair}] come from different nets")
        middle_p, middle_n = middles

        # every T and B gate has its own side's M as an input, and M high holds it low
        decisions = {}
        for side, middle in (("P", middle_p), ("N", middle_n)):
            for switch in ("T", "B"):
                port = f"SW{side}_{switch}"
                cell, pin, _ = driver(port, pair)
                if not cell:
                    continue
                gates += 1
                is_flop, outputs = cells[cell["type"]]
                inputs = {p: b[0] for p, b in cell["connections"].items() if p not in outputs}
                gated = [p for p, bit in inputs.items() if bit == middle]
                if is_flop or not gated:
                    fail(f"{port}[{pair}] is not gated by SW{side}_M[{pair}]")
                    continue
                others = [p for p in inputs if p not in gated]
                for levels in itertools.product((False, True), repeat=len(others)):
                    values = dict(zip(others, levels))
                    values.update({p: True for p in gated})
                    if evaluate(outputs[pin], values):
                        fail(f"{port}[{pair}] can be high while SW{side}_M[{pair}] is high")
                        break

                # besides M, exactly its own decision and the opposite one, both straight
                # from flip-flops: high only for its own decision alone, so a register with
                # both decisions set turns on neither reference
                if len(others) != 2 or inputs[others[0]] == inputs[others[1]]:
                    fail(f"{port}[{pair}] does not take two decisions besides SW{side}_M[{pair}]")
                    continue
                if any(inputs[p] not in drivers or not cells[module["cells"][drivers[inputs[p]][0]]["type"]][0]
                       for p in others):
                    fail(f"{port}[{pair}]'s decisions are not flip-flop outputs")
                    continue
                highs = []
                for levels in itertools.product((False, True), repeat=2):
                    values = dict(zip(others, levels))
                    values.update({p: False for p in gated})
                    if evaluate(outputs[pin], values):
                        highs.append(levels)
                if len(highs) != 1 or sum(highs[0]) != 1:
                    fail(f"{port}[{pair}] is not high for exactly its own decision without the opposite one")
                    continue
                own = others[highs[0].index(True)]
                opposite = others[highs[0].index(False)]
                decisions[side, switch] = (inputs[own], inputs[opposite])

        # T and B of a side take the same two decisions swapped, and the sides move apart
        if len(decisions) == 4:
            for side in ("P", "N"):
                if decisions[side, "T"] != decisions[side, "B"][::-1]:
                    fail(f"SW{side}_T[{pair}] and SW{side}_B[{pair}] do not take opposite decisions")
            if decisions["P", "T"] != decisions["N", "B"] or decisions["P", "B"] != decisions["N", "T"]:
                fail(f"SWP[{pair}] and SWN[{pair}] do not move to opposite references on one decision")

    print(f"netlist check: {gates} gates checked, {failures} failures")


if __name__ == "__main__":
    main()
