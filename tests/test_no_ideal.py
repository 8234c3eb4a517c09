import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "micromixer" / "micromixer.spice"
CONFIGURATION = ROOT / "signoff" / "micromixer.toml"

IDEAL = {
    "V": "voltage source",
    "I": "current source",
    "B": "behavioural source",
    "E": "voltage-controlled voltage source",
    "F": "current-controlled current source",
    "G": "voltage-controlled current source",
    "H": "current-controlled voltage source",
    "S": "voltage-controlled switch",
    "W": "current-controlled switch",
    "R": "bare resistor",
    "C": "bare capacitor",
    "L": "bare inductor",
}

# Kit devices are subcircuits of the kit, placed on X lines.
KIT = {"npn13g2", "rppd", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class NetlistError(ValueError):
    pass


# NETLIST

def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {text[1:].strip()}")
            continue
        lines.append((number, text))
    return lines


def subcircuits(path):
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    found = {}
    current = None
    for number, text in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path} line {number}: .subckt inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{path} line {number}: .subckt with no name")
            current = words[1].lower()
            if current in found:
                raise NetlistError(f"{path} line {number}: {words[1]} is defined twice")
            found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path} line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current].append((number, text))
    if current is not None:
        raise NetlistError(f"{path}: {current} has no .ends")
    return found


# CHECK

def called(text):
    words = [word for word in text.split() if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"{text!r} names no subcircuit")
    return words[-1].lower()


def ideal_elements(path, top="micromixer"):
    found = subcircuits(path)
    if top.lower() not in found:
        raise NetlistError(f"{path}: no subcircuit {top}")

    problems = []
    seen = set()
    waiting = [top.lower()]
    while waiting:
        name = waiting.pop()
        if name in seen:
            continue
        seen.add(name)
        for number, text in found[name]:
            where = f"{path} line {number} in {name}"
            letter = text[0].upper()
            if letter == "X":
                target = called(text)
                if target in found:
                    waiting.append(target)
                elif target not in KIT:
                    problems.append(f"{where}: {text.split()[0]} places {target}, which is neither in the file nor a kit device")
            elif letter in IDEAL:
                problems.append(f"{where}: {text.split()[0]} is an ideal {IDEAL[letter]}")
            elif text.lower().startswith(".param"):
                continue
            else:
                problems.append(f"{where}: {text.split()[0]} is no kit device")
    return problems


# NODE SHUNTS

def option_words(text):
    words = []
    for word in text.replace(",", " ").split():
        if word.startswith("."):
            continue
        words.append(word.split("=")[0].strip().lower())
    return words


def node_shunts(path):
    if not path.is_file():
        raise NetlistError(f"{path}: no configuration")
    try:
        configuration = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{path}: {error}") from None

    problems = []
    options = configuration.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise NetlistError(f"{path}: [spice] options is not a string")
    if "rshunt" in option_words(options):
        problems.append(f"{path}: [spice] options sets rshunt")

    for bench in configuration.get("bench", []):
        deck = path.parent.parent / bench["deck"]
        if not deck.is_file():
            raise NetlistError(f"{path}: bench {bench['name']} has no deck {bench['deck']}")
        for number, text in logical_lines(deck):
            if text.lower().startswith(".option") and "rshunt" in option_words(text):
                problems.append(f"{deck} line {number}: sets rshunt")
    return problems


# CHECK AGAINST SMALL NETLISTS

CLEAN = """* clean block
.subckt micromixer VCC GND RF LOP LON IFP IFN PD
Xinner VCC RF GND inner
Xload VCC IFP GND rppd w=2u l=2u
.ends micromixer

.subckt inner A B SUB
.param size = 2u
XQ1 A B SUB SUB npn13G2 Nx=1
XC1 A B cap_cmim w={size}
+ l={size}
XM1 A B SUB SUB sg13_hv_nmos w=2u l=0.45u ng=1
.ends inner

* An ideal source outside the block's hierarchy does not count.
.subckt bench A
V1 A 0 1
.ends bench
"""

ELEMENTS = {
    "V": "Vref a b 0",
    "I": "Iref a b 1u",
    "B": "Bptat a b v = 0.1",
    "E": "Ecopy a b a 0 1",
    "F": "Fcopy a b Vsense 4",
    "G": "Gcopy a b a 0 1m",
    "H": "Hcopy a b Vsense 1k",
    "S": "Sswitch a b a 0 switchmodel",
    "W": "Wswitch a b Vsense switchmodel",
    "R": "Rload a b 1k",
    "C": "Cload a b 1p",
    "L": "Lchoke a b 1n",
}


def netlist(folder, text):
    path = folder / "block.spice"
    path.write_text(text)
    return path


def test_clean_netlist_passes(tmp_path):
    assert ideal_elements(netlist(tmp_path, CLEAN)) == []


@pytest.mark.parametrize("letter", list(ELEMENTS))
def test_each_ideal_element_fails_in_a_placed_subcircuit(tmp_path, letter):
    text = CLEAN.replace(".ends inner", f"{ELEMENTS[letter]}\n.ends inner")
    problems = ideal_elements(netlist(tmp_path, text))
    assert len(problems) == 1
    assert f"in inner: {ELEMENTS[letter].split()[0]} is an ideal {IDEAL[letter]}" in problems[0]


@pytest.mark.parametrize("letter", ["v", "r"])
def test_lower_case_elements_fail(tmp_path, letter):
    line = ELEMENTS[letter.upper()].lower()
    text = CLEAN.replace("Xload", f"{line}\nXload")
    assert len(ideal_elements(netlist(tmp_path, text))) == 1


def test_an_element_in_the_top_subcircuit_fails(tmp_path):
    text = CLEAN.replace("Xload", "Rbleed VCC GND 10k\nXload")
    problems = ideal_elements(netlist(tmp_path, text))
    assert problems == [f"{tmp_path / 'block.spice'} line 4 in micromixer: Rbleed is an ideal bare resistor"]


def test_a_kit_model_called_outside_a_subcircuit_call_fails(tmp_path):
    text = CLEAN.replace(".ends inner", "Q2 A B SUB npn13G2\n.ends inner")
    assert ideal_elements(netlist(tmp_path, text)) == [
        f"{tmp_path / 'block.spice'} line 13 in inner: Q2 is no kit device"]


def test_an_undefined_subcircuit_fails(tmp_path):
    text = CLEAN.replace("inner\nXload", "nokit_inner\nXload")
    problems = ideal_elements(netlist(tmp_path, text))
    assert len(problems) == 1
    assert "places nokit_inner, which is neither in the file nor a kit device" in problems[0]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        ideal_elements(tmp_path / "block.spice")


def test_a_netlist_without_the_block_fails(tmp_path):
    with pytest.raises(NetlistError, match="no subcircuit micromixer"):
        ideal_elements(netlist(tmp_path, CLEAN.replace("micromixer", "mixer")))


def test_an_unterminated_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="bench has no .ends"):
        ideal_elements(netlist(tmp_path, CLEAN.replace(".ends bench", "")))


# NODE SHUNTS AGAINST SMALL CONFIGURATIONS

SETTINGS = """[spice]
options = "reltol=1e-6"

[[bench]]
name = "small"
deck = "benches/small.sp"
"""

DECK = """* small bench
.options method=gear
.end
"""


def configuration(folder, settings=SETTINGS, deck=DECK):
    (folder / "signoff").mkdir()
    (folder / "benches").mkdir()
    (folder / "benches" / "small.sp").write_text(deck)
    path = folder / "signoff" / "small.toml"
    path.write_text(settings)
    return path


def test_configuration_without_a_shunt_passes(tmp_path):
    assert node_shunts(configuration(tmp_path)) == []


def test_a_shunt_in_the_spice_options_fails(tmp_path):
    path = configuration(tmp_path, SETTINGS.replace("reltol=1e-6", "reltol=1e-6 rshunt=1e12"))
    assert node_shunts(path) == [f"{path}: [spice] options sets rshunt"]


def test_a_shunt_in_a_bench_deck_fails(tmp_path):
    path = configuration(tmp_path, deck=DECK.replace("method=gear", "method=gear\n+ RSHUNT = 1e12"))
    problems = node_shunts(path)
    assert len(problems) == 1
    assert "small.sp line 2: sets rshunt" in problems[0]


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(NetlistError, match="no configuration"):
        node_shunts(tmp_path / "small.toml")


def test_a_garbled_configuration_fails(tmp_path):
    with pytest.raises(NetlistError, match="small.toml"):
        node_shunts(configuration(tmp_path, SETTINGS.replace('"reltol=1e-6"', '"reltol=1e-6')))


def test_a_missing_bench_deck_fails(tmp_path):
    path = configuration(tmp_path)
    (tmp_path / "benches" / "small.sp").unlink()
    with pytest.raises(NetlistError, match="bench small has no deck"):
        node_shunts(path)


# THE BLOCK'S TARGET

@pytest.mark.target
def test_micromixer_schematic_has_no_ideal_element():
    assert ideal_elements(BLOCK) == []


@pytest.mark.target
def test_micromixer_configuration_sets_no_node_shunt():
    assert node_shunts(CONFIGURATION) == []
