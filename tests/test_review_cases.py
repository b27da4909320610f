import pytest

from ilisize import circuit, kit, netlist, runner, sizes


@pytest.fixture(scope="module")
def direct_drive(tmp_path_factory):
    """The cell without its sign driver, with the quad bases as ports, as the plan had it."""
    folder = tmp_path_factory.mktemp("review")
    design = circuit.build(sizes.load("sizes/vector_modulator.toml"))
    design.name = "quad_direct"
    design.devices = [device for device in design.devices if not device.group.startswith("sign_")]
    design.ports = design.ports[:8] + ["SIP", "SIN", "SQP", "SQN"] + design.ports[10:]
    (folder / "quad_direct.spice").write_text(netlist.text(design))
    return folder


def run(direct_drive, high, low):
    deck = direct_drive / f"deck_{high}.sp"
    text = open("tests/cases/quad_direct.sp").read()
    deck.write_text(text.replace("{quad_high}", str(high)).replace("{quad_low}", str(low)))
    job = runner.Job(f"quad_{high}", deck, direct_drive / "quad_direct.spice", kit.corners()["tt"], figures=("gain_db", "collector_v"))
    return runner.run(job, root=direct_drive / "runs").figures


def test_quad_bases_at_logic_levels_saturate_the_input_pair(direct_drive):
    logic, driver = run(direct_drive, 1.2, 0.8), run(direct_drive, 2.5, 2.1)
    assert logic["collector_v"] < 0.5 < 1.4 < driver["collector_v"]
    assert logic["gain_db"] < driver["gain_db"] - 10
