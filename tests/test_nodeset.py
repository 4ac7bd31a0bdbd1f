"""Tests of scripts/nodeset.py: corner choice, code-dependent nodes, and bad operating points."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import nodeset  # noqa: E402

CORNER_VOLTS = {"slow_cold": 1.1, "typical": 1.2, "fast_hot": 1.3}

# the kit's corner sections, cut down to the parameters that the guesses read and one they do not
KIT = {
    "cornerMOShv.lib": {
        "mos_tt": {"sg13g2_hv_nmos_dphibo": "1.4388", "sg13g2_hv_pmos_dphibo": "1.0010"},
        "mos_ss": {"sg13g2_hv_nmos_dphibo": "1.0117", "sg13g2_hv_pmos_dphibo": "0.8319"},
        "mos_ff": {"sg13g2_hv_nmos_dphibo": "1.9136", "sg13g2_hv_pmos_dphibo": "1.1750"},
        "mos_sf": {"sg13g2_hv_nmos_dphibo": "1.2252", "sg13g2_hv_pmos_dphibo": "1.0880"},
        "mos_fs": {"sg13g2_hv_nmos_dphibo": "1.6762", "sg13g2_hv_pmos_dphibo": "0.9164"},
    },
    "cornerRES.lib": {
        "res_typ": {"rsh_rppd": "260.0", "rsh_rsil": "7.0"},
        "res_bcs": {"rsh_rppd": "234.0", "rsh_rsil": "6.02"},
        "res_wcs": {"rsh_rppd": "286.0", "rsh_rsil": "7.98"},
    },
    "cornerCAP.lib": {
        "cap_typ": {"cap_carea": "1.5E-15", "cap_cpara": "1.0"},
        "cap_bcs": {"cap_carea": "0.9*1.5E-15", "cap_cpara": "0.9"},
        "cap_wcs": {"cap_carea": "1.1*1.5E-15", "cap_cpara": "1.1"},
    },
}


def write_kit(root, kit=KIT):
    for library, sections in kit.items():
        text = "* corner library\n"
        for section, values in sections.items():
            text += f".LIB {section}\n" + "".join(f"  .param {name} = {value}\n" for name, value in values.items())
            text += f"  .include model.lib\n.ENDL {section}\n\n"
            text += f".LIB {section}_mismatch\n  .param {next(iter(values))} = 99\n.ENDL {section}_mismatch\n\n"
        (root / library).write_text(text)
    return root


def deck_parameters(mos, res, cap, vdd, vddl):
    """The parameters that a deck at this corner holds, as the kit's sections and signoff's header set them."""
    parameters = {"vdd": vdd, "vddl": vddl}
    for library, kind in (("cornerMOShv.lib", f"mos_{mos}"), ("cornerRES.lib", f"res_{res}"), ("cornerCAP.lib", f"cap_{cap}")):
        for name, value in KIT[library][kind].items():
            if "*" not in value:
                parameters[name] = float(value)
    return parameters


SLOW_COLD = deck_parameters("ss", "wcs", "wcs", 3.0, 1.08)
TYPICAL = deck_parameters("tt", "typ", "typ", 3.3, 1.2)
FAST_HOT = deck_parameters("ff", "bcs", "bcs", 3.6, 1.32)


class Expression:
    """ngspice's numparam expressions as the generated files use them: ?:, ||, &&, comparisons,
    + - * /, abs() and parentheses."""

    TOKEN = re.compile(r"\s*(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?|\w+|&&|\|\||[<>=!]=|[-+*/()?:<>])")

    def __init__(self, text, parameters):
        self.tokens, position = [], 0
        while position < len(text.rstrip()):
            match = self.TOKEN.match(text, position)
            assert match, f"cannot read {text[position:]!r}"
            self.tokens.append(match.group(1))
            position = match.end()
        self.parameters = parameters

    def value(self):
        self.position = 0
        result = self.ternary()
        assert self.position == len(self.tokens), self.tokens[self.position:]
        return result

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        assert expected is None or token == expected, (token, expected)
        self.position += 1
        return token

    def ternary(self):
        condition = self.either()
        if self.peek() != "?":
            return condition
        self.take("?")
        yes = self.ternary()
        self.take(":")
        no = self.ternary()
        return yes if condition else no

    def either(self):
        result = self.both()
        while self.peek() == "||":
            self.take()
            right = self.both()
            result = float(bool(result) or bool(right))
        return result

    def both(self):
        result = self.compare()
        while self.peek() == "&&":
            self.take()
            right = self.compare()
            result = float(bool(result) and bool(right))
        return result

    def compare(self):
        result = self.sum()
        operations = {"<": float.__lt__, ">": float.__gt__, "<=": float.__le__, ">=": float.__ge__,
                      "==": float.__eq__, "!=": float.__ne__}
        if self.peek() in operations:
            operation = operations[self.take()]
            result = float(operation(float(result), float(self.sum())))
        return result

    def sum(self):
        result = self.product()
        while self.peek() in ("+", "-"):
            result = result + self.product() if self.take() == "+" else result - self.product()
        return result

    def product(self):
        result = self.unary()
        while self.peek() in ("*", "/"):
            result = result * self.unary() if self.take() == "*" else result / self.unary()
        return result

    def unary(self):
        if self.peek() == "-":
            self.take()
            return -self.unary()
        token = self.take()
        if token == "(":
            result = self.ternary()
            self.take(")")
            return result
        if token == "abs":
            self.take("(")
            result = abs(self.ternary())
            self.take(")")
            return result
        if re.fullmatch(r"[\d.].*", token):
            return float(token)
        assert token in self.parameters, f"undefined parameter {token}"
        return self.parameters[token]


def guesses_at(text, parameters):
    """{node: volts} that ngspice takes from a generated file in a deck holding these parameters."""
    parameters, guesses, active = dict(parameters), {}, [True]
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        param = re.fullmatch(r"\.param (\w+)=\{(.*)\}", line)
        condition = re.fullmatch(r"\.if \((.*)\)", line)
        guess = re.fullmatch(r"\.nodeset v\((\S+)\)=\{(.*)\}", line)
        if param and all(active):
            parameters[param.group(1)] = Expression(param.group(2), parameters).value()
        elif condition:
            active.append(bool(Expression(condition.group(1), parameters).value()))
        elif line == ".endif":
            active.pop()
        elif guess:
            if all(active):
                guesses[guess.group(1)] = Expression(guess.group(2), parameters).value()
        else:
            raise AssertionError(f"unexpected line {line!r}")
    assert active == [True], "unclosed .if"
    return guesses


@pytest.fixture
def kit(tmp_path):
    folder = tmp_path / "kit"
    folder.mkdir()
    return write_kit(folder)


def written(tmp_path, kit, guesses):
    out = tmp_path / "guesses.inc"
    nodeset.write(out, guesses, "chain fixture", nodeset.corner_conditions(kit))
    return out.read_text()


def write_chain(root, corner, values):
    """values: {code: {node: volts}} for one corner."""
    folder = root / "op_chain" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for code, nodes in values.items():
        text = "".join(f"{name} = {volts:.10e}\n" for name, volts in nodes.items())
        (folder / f"nodes_{code}.txt").write_text(text)


def chain_runs(root, moving=0.03):
    for corner, base in CORNER_VOLTS.items():
        write_chain(root, corner, {
            code: {"mic": base, "xchain.sump": base + moving * shift, "xchain.vcm": base - 0.005 * shift,
                   "n.xchain.xicb.m1#bi": 0.5, "v.xchain.vprobe#branch": 1e-17}
            for code, shift in (("0", -1), ("32", 0), ("63", 1), ("32h", 0.1))})


def test_each_corner_takes_its_own_guesses(tmp_path, kit):
    text = written(tmp_path, kit, {"mic": CORNER_VOLTS, "xchain.vcm": {"slow_cold": 2.5, "typical": 1.5, "fast_hot": 0.5}})
    assert guesses_at(text, SLOW_COLD) == {"mic": 1.1, "xchain.vcm": 2.5}
    assert guesses_at(text, TYPICAL) == {"mic": 1.2, "xchain.vcm": 1.5}
    assert guesses_at(text, FAST_HOT) == {"mic": 1.3, "xchain.vcm": 0.5}


def test_guesses_keep_six_digits_as_before():
    # the whole-circuit runs must see the very numbers that the supply-chosen guesses gave
    values = {"slow_cold": 0.94183712, "typical": 0.877470004, "fast_hot": 1.1e-5}
    assert nodeset.by_corner(values) == "{nodeset_slow_cold ? 0.941837 : (nodeset_fast_hot ? 1.1e-05 : 0.87747)}"


def test_a_corner_at_another_supply_gets_no_guess(tmp_path, kit):
    text = written(tmp_path, kit, {"mic": CORNER_VOLTS})
    # slow transistors and passives at fast_hot's supplies (the stab bench that ran out of time),
    # and the other way round
    assert guesses_at(text, SLOW_COLD | {"vdd": 3.6, "vddl": 1.32}) == {}
    assert guesses_at(text, FAST_HOT | {"vdd": 3.0, "vddl": 1.08}) == {}
    assert guesses_at(text, FAST_HOT | {"vdd": 3.0}) == {}
    assert guesses_at(text, SLOW_COLD | {"vddl": 1.32}) == {}
    assert guesses_at(text, TYPICAL | {"vdd": 3.6}) == {}


def test_crossed_passives_and_skewed_transistors_get_no_guess(tmp_path, kit):
    text = written(tmp_path, kit, {"mic": CORNER_VOLTS})
    assert guesses_at(text, deck_parameters("ff", "wcs", "wcs", 3.6, 1.32)) == {}
    assert guesses_at(text, deck_parameters("ss", "bcs", "bcs", 3.0, 1.08)) == {}
    assert guesses_at(text, deck_parameters("ss", "wcs", "bcs", 3.0, 1.08)) == {}
    assert guesses_at(text, deck_parameters("sf", "typ", "typ", 3.3, 1.2)) == {}
    assert guesses_at(text, deck_parameters("fs", "typ", "typ", 3.3, 1.2)) == {}


def test_choice_follows_the_corner_not_the_order_of_the_values(tmp_path, kit):
    rising = written(tmp_path, kit, {"n": {"slow_cold": 0.2, "typical": 0.5, "fast_hot": 0.9}})
    falling = written(tmp_path, kit, {"n": {"slow_cold": 0.9, "typical": 0.5, "fast_hot": 0.2}})
    assert guesses_at(rising, SLOW_COLD) == {"n": 0.2} and guesses_at(falling, SLOW_COLD) == {"n": 0.9}
    assert guesses_at(rising, FAST_HOT) == {"n": 0.9} and guesses_at(falling, FAST_HOT) == {"n": 0.2}
    assert guesses_at(rising, TYPICAL) == guesses_at(falling, TYPICAL) == {"n": 0.5}


def test_conditions_come_from_the_kit_sections(kit):
    conditions = nodeset.corner_conditions(kit)
    assert list(conditions) == ["slow_cold", "typical", "fast_hot"]
    assert conditions["slow_cold"] == [("sg13g2_hv_nmos_dphibo", 1.0117), ("sg13g2_hv_pmos_dphibo", 0.8319),
                                       ("rsh_rppd", 286.0), ("cap_cpara", 1.1), ("vdd", 3.0), ("vddl", 1.08)]
    # the mismatch section's value (99) is not taken for the plain one
    assert conditions["fast_hot"][0] == ("sg13g2_hv_nmos_dphibo", 1.9136)


def test_missing_kit_library_section_or_parameter_fails(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    with pytest.raises(ValueError, match="no corner library"):
        nodeset.corner_conditions(kit)
    write_kit(kit, {**KIT, "cornerRES.lib": {"res_typ": KIT["cornerRES.lib"]["res_typ"]}})
    with pytest.raises(ValueError, match="no section res_wcs"):
        nodeset.corner_conditions(kit)
    write_kit(kit, {**KIT, "cornerCAP.lib": {**KIT["cornerCAP.lib"], "cap_bcs": {"cap_carea": "1e-15"}}})
    with pytest.raises(ValueError, match="section cap_bcs sets no cap_cpara"):
        nodeset.corner_conditions(kit)


def test_garbled_kit_value_fails(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    mos = {**KIT["cornerMOShv.lib"], "mos_ss": {"sg13g2_hv_nmos_dphibo": "1.01x7", "sg13g2_hv_pmos_dphibo": "0.8319"}}
    write_kit(kit, {**KIT, "cornerMOShv.lib": mos})
    with pytest.raises(ValueError, match="mos_ss sets no sg13g2_hv_nmos_dphibo"):
        nodeset.corner_conditions(kit)


def test_corners_that_a_deck_cannot_tell_apart_fail(kit, monkeypatch):
    slow = nodeset.CORNERS[0][1]
    monkeypatch.setattr(nodeset, "CORNERS", (nodeset.CORNERS[0], ("typical", dict(slow)), nodeset.CORNERS[2]))
    with pytest.raises(ValueError, match="look the same"):
        nodeset.corner_conditions(kit)


def test_chain_keeps_steady_nodes_and_drops_moving_ones(tmp_path):
    chain_runs(tmp_path)
    guesses = nodeset.chain_guesses(tmp_path)
    assert set(guesses) == {"mic", "xchain.vcm"}
    assert guesses["mic"] == CORNER_VOLTS
    # a 5 mV move is kept at its code-32 value, and device-internal nodes and branches are left out
    assert guesses["xchain.vcm"]["typical"] == pytest.approx(1.2)


def test_chain_keeps_a_node_just_under_the_step(tmp_path):
    chain_runs(tmp_path, moving=0.015)
    assert "xchain.sump" in nodeset.chain_guesses(tmp_path)


def test_written_file_names_its_generator(tmp_path, kit):
    lines = written(tmp_path, kit, {"mic": CORNER_VOLTS}).splitlines()
    assert "generated by scripts/nodeset.py" in lines[0]
    assert lines[-1] == ".endif" and lines[-2].startswith(".nodeset v(mic)=")


def test_missing_corner_fails(tmp_path):
    chain_runs(tmp_path)
    (tmp_path / "op_chain" / "fast_hot" / "nodes_63.txt").unlink()
    with pytest.raises(ValueError, match="no operating point"):
        nodeset.chain_guesses(tmp_path)


def test_garbled_line_fails(tmp_path):
    chain_runs(tmp_path)
    path = tmp_path / "op_chain" / "typical" / "nodes_0.txt"
    path.write_text(path.read_text() + "mic = nan?\n")
    with pytest.raises(ValueError, match="not a number"):
        nodeset.chain_guesses(tmp_path)
    path.write_text("Error: trim.txt: no such variable.\n")
    with pytest.raises(ValueError, match="not a node voltage"):
        nodeset.chain_guesses(tmp_path)


def test_empty_operating_point_fails(tmp_path):
    chain_runs(tmp_path)
    (tmp_path / "op_chain" / "slow_cold" / "nodes_32.txt").write_text("\n")
    with pytest.raises(ValueError, match="no node voltages"):
        nodeset.chain_guesses(tmp_path)


def test_command_fails_without_runs(tmp_path, kit, capsys):
    code = nodeset.main([str(tmp_path), "-o", str(tmp_path / "c.inc"), "--models", str(kit)])
    assert code == 1 and not (tmp_path / "c.inc").exists()
    assert "no operating point" in capsys.readouterr().err


def test_command_fails_without_the_kit(tmp_path, capsys):
    chain_runs(tmp_path)
    code = nodeset.main([str(tmp_path), "-o", str(tmp_path / "c.inc"), "--models", str(tmp_path / "none")])
    assert code == 1 and not (tmp_path / "c.inc").exists()
    assert "no corner library" in capsys.readouterr().err


def test_top_guesses_put_the_chain_under_xtop(tmp_path):
    chain_runs(tmp_path)
    top = nodeset.for_top(nodeset.chain_guesses(tmp_path))
    assert set(top) == {"mic", "xtop.xchain.vcm"}
    assert top["xtop.xchain.vcm"] == nodeset.chain_guesses(tmp_path)["xchain.vcm"]


def test_top_guesses_are_written_beside_the_chain_file(tmp_path, kit):
    chain_runs(tmp_path)
    out, top = tmp_path / "chain.inc", tmp_path / "top.inc"
    assert nodeset.main([str(tmp_path), "-o", str(out), "--top", str(top), "--models", str(kit)]) == 0
    lines = top.read_text().splitlines()
    assert any(line.startswith(".nodeset v(xtop.xchain.vcm)=") for line in lines)
    assert not any("v(xchain." in line for line in lines)


def test_top_guesses_leave_out_source_and_thermal_nodes():
    guesses = {"src": CORNER_VOLTS, "vdd": CORNER_VOLTS, "mic": CORNER_VOLTS,
               "xchain.xs2d.x10.dt": CORNER_VOLTS, "xchain.xs2d.tail": CORNER_VOLTS}
    assert set(nodeset.for_top(guesses)) == {"mic", "xtop.xchain.xs2d.tail"}


def test_net_guesses_keep_the_chain_nets_and_leave_out_block_nodes():
    guesses = {"mic": CORNER_VOLTS, "xchain.vcm": CORNER_VOLTS, "xchain.xs2d.tail": CORNER_VOLTS,
               "xchain.xs2d.net_56_35_7_87": CORNER_VOLTS, "xchain.xgain.x10.dt": CORNER_VOLTS}
    assert set(nodeset.chain_nets(guesses)) == {"mic", "xchain.vcm"}


def test_net_guesses_are_written_with_their_values(tmp_path, kit):
    chain_runs(tmp_path)
    out, nets = tmp_path / "chain.inc", tmp_path / "nets.inc"
    assert nodeset.main([str(tmp_path), "-o", str(out), "--nets", str(nets), "--models", str(kit)]) == 0
    lines = [line for line in nets.read_text().splitlines() if line.startswith(".nodeset")]
    assert [line.split("=")[0] for line in lines] == [".nodeset v(mic)", ".nodeset v(xchain.vcm)"]
    assert guesses_at(nets.read_text(), SLOW_COLD)["xchain.vcm"] == pytest.approx(1.1)
    assert guesses_at(nets.read_text(), FAST_HOT)["xchain.vcm"] == pytest.approx(1.3)


PROBED = """.subckt nitvox_chain_probed VDD VSS OUTP
xbias VDD VSS VCM vcmfb nitvox_bias
vprobe_vcm VCM vcmfb dc 0 ac 0
vprobe_s2dp s2d_sp s2d_gp dc 0 ac 0
vprobe_lpfp OUTP lpfp_fb dc 0 ac 0
.ends nitvox_chain_probed
"""


def test_probe_gates_take_their_feedback_sides_guess(tmp_path):
    fixture = tmp_path / "probed.inc"
    fixture.write_text(PROBED)
    low = {"slow_cold": 1.0, "typical": 1.1, "fast_hot": 1.2}
    guesses = {"xchain.vcm": CORNER_VOLTS, "xchain.s2d_sp": low}
    gates = nodeset.probe_gates(guesses, fixture)
    # the probe on the OUTP port is left to the bench
    assert gates == {"xchain.vcmfb": CORNER_VOLTS, "xchain.s2d_gp": low}


def test_probe_without_a_feedback_guess_fails(tmp_path):
    fixture = tmp_path / "probed.inc"
    fixture.write_text(PROBED)
    with pytest.raises(ValueError, match="s2d_sp"):
        nodeset.probe_gates({"xchain.vcm": CORNER_VOLTS}, fixture)


def test_probed_fixture_missing_or_without_probes_fails(tmp_path):
    with pytest.raises(ValueError, match="no probed fixture"):
        nodeset.probe_gates({"xchain.vcm": CORNER_VOLTS}, tmp_path / "none.inc")
    fixture = tmp_path / "probed.inc"
    fixture.write_text(".subckt chain VDD VSS\nr1 a b 1k\n.ends chain\n")
    with pytest.raises(ValueError, match="no probe"):
        nodeset.probe_gates({"xchain.vcm": CORNER_VOLTS}, fixture)


def test_probe_guesses_are_written_by_the_command(tmp_path, kit):
    chain_runs(tmp_path)
    fixture, gates = tmp_path / "probed.inc", tmp_path / "gates.inc"
    fixture.write_text(".subckt chain VDD\nvprobe_vcm vcm vcmfb dc 0 ac 0\n.ends chain\n")
    assert nodeset.main([str(tmp_path), "-o", str(tmp_path / "c.inc"), "--probed", str(fixture), str(gates),
                         "--models", str(kit)]) == 0
    assert guesses_at(gates.read_text(), SLOW_COLD) == {"xchain.vcmfb": pytest.approx(1.1)}
    assert guesses_at(gates.read_text(), SLOW_COLD | {"vdd": 3.6}) == {}
