from collections import Counter
from pathlib import Path

import pytest

from uguisu.die import shuttle_core
from uguisu.die.shuttle_core import (
    FLOP_RESET,
    MAX_CHAIN_STAGES,
    MAX_DIVIDER_STAGES,
    MAX_STAGES,
    MIN_CHAIN_STAGES,
    MIN_STAGES,
    STAGE_CELLS,
    Divider,
    Instance,
    Ring,
    ShiftChain,
    ShuttleCoreError,
    build,
    build_chain,
    build_divider,
    build_ring,
    check_chain,
    check_connections,
    check_divider,
    check_ring,
    count_inversions,
    generate,
    next_count,
    parse_parameters,
    ports,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/shuttle_core"


def load(case):
    return parse_parameters((CASES / case).read_text(), case)


def test_committed_rings_are_odd():
    module, parts = build(*parse_parameters((ROOT / "block/shuttle_core.toml").read_text()))
    rings = [part for part in parts if isinstance(part, Ring)]
    assert module == "shuttle_core"
    assert {ring.name: count_inversions(ring) for ring in rings} == {"half_c": 21, "clocked_half_c": 21}
    assert {ring.name: ring.divider_stages for ring in rings} == {"half_c": 4, "clocked_half_c": 3}


@pytest.mark.parametrize("stage", sorted(STAGE_CELLS))
def test_every_ring_built_is_odd(stage):
    built = 0
    for stages in range(MIN_STAGES, MAX_STAGES + 1):
        ring = build_ring(Ring("ring", stage, stages, 1))
        assert count_inversions(ring) == stages + 1
        if stages % 2:
            with pytest.raises(ShuttleCoreError, match="even count"):
                check_ring(ring)
        else:
            assert check_ring(ring) % 2 == 1
            built += 1
    assert built == (MAX_STAGES - MIN_STAGES) // 2 + 1


def test_even_ring_is_refused():
    with pytest.raises(ShuttleCoreError, match=r"ring clocked_half_c: 22 inversions .* even count"):
        build(*load("even_ring.toml"))


def test_open_ring_is_refused():
    ring = build_ring(Ring("ring", "uguisu_half_c_1", 20, 1))
    ring.instances = [inst for inst in ring.instances if inst.name != "ring_stage_7"]
    with pytest.raises(ShuttleCoreError, match="open at ring_node_8"):
        count_inversions(ring)


def test_limits_are_accepted():
    _, parts = build(*load("at_limits.toml"))
    rings = [part for part in parts if isinstance(part, Ring)]
    assert [(ring.stages, ring.divider_stages) for ring in rings] == [(2, 1), (100, 8)]
    assert [count_inversions(ring) for ring in rings] == [3, 101]
    chains = [part for part in parts if isinstance(part, ShiftChain)]
    assert [(chain.stage, check_chain(chain)) for chain in chains] == [
        ("uguisu_acff_1", 1),
        ("sg13g2_dfrbp_1", 32),
    ]
    dividers = [part for part in parts if isinstance(part, Divider)]
    assert [(divider.stage, check_divider(divider)) for divider in dividers] == [
        ("sg13g2_dfrbp_1", 2),
        ("uguisu_acff_1", 256),
    ]


@pytest.mark.parametrize(
    "case, message",
    [
        ("too_few_stages.toml", f"stages = 1 is outside {MIN_STAGES} to {MAX_STAGES}"),
        ("too_many_stages.toml", f"stages = 101 is outside {MIN_STAGES} to {MAX_STAGES}"),
        ("no_divider.toml", f"divider_stages = 0 is outside 1 to {MAX_DIVIDER_STAGES}"),
        ("too_many_dividers.toml", f"divider_stages = 9 is outside 1 to {MAX_DIVIDER_STAGES}"),
        ("chain_too_few_stages.toml", f"acff_shift: stages = 0 is outside 1 to {MAX_CHAIN_STAGES}"),
        ("chain_too_many_stages.toml", f"acff_shift: stages = 33 is outside 1 to {MAX_CHAIN_STAGES}"),
        ("divider_too_few_stages.toml", f"acff_divider: stages = 0 is outside 1 to {MAX_DIVIDER_STAGES}"),
        ("divider_too_many_stages.toml", f"acff_divider: stages = 9 is outside 1 to {MAX_DIVIDER_STAGES}"),
    ],
)
def test_past_limits_fail(case, message):
    with pytest.raises(ShuttleCoreError, match=message):
        load(case)


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.toml", "garbled.toml: "),
        ("missing_stages.toml", "ring 1 lacks stages"),
        ("misspelt_key.toml", "unknown keys stage_count"),
        ("stages_as_text.toml", "stages must be a whole number, not 'twenty'"),
        ("stages_as_fraction.toml", "stages must be a whole number, not 20.0"),
        ("unknown_stage.toml", "stage 'sg13g2_inv_1' is none of"),
        ("twice.toml", "ring half_c is given twice"),
        ("no_ring.toml", r"at least one \[\[ring\]\]"),
        ("bad_module_name.toml", "module must be a lower-case Verilog name"),
        ("chain_stages_as_text.toml", "shift_chain acff_shift: stages must be a whole number, not '32'"),
        ("chain_stages_as_bool.toml", "shift_chain acff_shift: stages must be a whole number, not True"),
        ("divider_stages_as_fraction.toml", "divider acff_divider: stages must be a whole number, not 8.0"),
        ("chain_ring_stage.toml", "shift_chain half_c_shift: stage 'uguisu_half_c_1' is none of"),
        ("divider_unknown_stage.toml", "divider acff_divider: stage 'uguisu_acff_2' is none of"),
        ("divider_stage_as_list.toml", r"divider acff_divider: stage \['uguisu_acff_1'\] is none of"),
        ("chain_misspelt_key.toml", "shift_chain 1 has unknown keys length"),
        ("misspelt_table.toml", "unknown keys shift_chains"),
        ("divider_missing_stages.toml", "divider 1 lacks stages"),
        ("divider_named_as_ring.toml", "divider half_c is given twice"),
        ("chain_twice.toml", "shift_chain acff_shift is given twice"),
        ("chain_bad_name.toml", "shift_chain 1 name must be a lower-case Verilog name, not 'ACFF shift'"),
        ("chain_not_tables.toml", r"shift_chain must be a list of \[\[shift_chain\]\] tables"),
        ("chain_one_table.toml", r"shift_chain must be a list of \[\[shift_chain\]\] tables"),
    ],
)
def test_garbled_parameters_fail(case, message):
    with pytest.raises(ShuttleCoreError, match=message):
        load(case)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(ShuttleCoreError, match="no_such_file.toml"):
        generate(CASES / "no_such_file.toml", tmp_path / "shuttle_core.v")
    assert not (tmp_path / "shuttle_core.v").exists()


def test_command_reports_refusal(tmp_path, capsys):
    assert shuttle_core.main([str(CASES / "even_ring.toml"), str(tmp_path / "even_ring.v")]) == 1
    assert "22 inversions" in capsys.readouterr().err
    assert not (tmp_path / "even_ring.v").exists()


def test_committed_netlist_is_current(tmp_path):
    output = tmp_path / "shuttle_core.v"
    generate(ROOT / "block/shuttle_core.toml", output)
    committed = (ROOT / "block/shuttle_core.v").read_text().splitlines()
    assert committed[0].startswith("// Generated by python -m uguisu.die.shuttle_core ")
    assert output.read_text().splitlines()[1:] == committed[1:]


def test_committed_block_holds_the_chains_and_divider():
    _, parts = build(*parse_parameters((ROOT / "block/shuttle_core.toml").read_text()))
    masters = Counter(inst.master for part in parts for inst in part.instances)
    assert masters["uguisu_acff_1"] == 32 + 8
    assert masters["sg13g2_dfrbp_1"] == 32 + 4 + 3
    assert masters["sg13g2_xor2_1"] == 8
    assert masters["sg13g2_and2_1"] == 6
    inputs, outputs = ports(parts)
    assert inputs == ["enable", "reset_b", "clk", "d"]
    assert outputs[2:] == ["acff_shift_q", "dfrbp_shift_q", "acff_divider_q"]

    # both chains start at d and every new flip-flop is on clk
    chains = {part.name: part for part in parts if isinstance(part, ShiftChain)}
    assert {name: check_chain(chain) for name, chain in chains.items()} == {
        "acff_shift": 32,
        "dfrbp_shift": 32,
    }
    assert [chain.instances[0].pins["D"] for chain in chains.values()] == ["d", "d"]
    new_parts = [part for part in parts if not isinstance(part, Ring)]
    flops = [inst for part in new_parts for inst in part.instances if inst.master in FLOP_RESET]
    assert {inst.pins["CLK"] for inst in flops} == {"clk"}
    assert {inst.pins["RESET_B"] for inst in flops if inst.master == "sg13g2_dfrbp_1"} == {"reset_b"}


def test_divider_counts_from_the_preset_state():
    divider = build_divider(Divider("divider", "uguisu_acff_1", 8))
    count = 0xFF
    edges = [0] * 8
    for _ in range(48):
        after = next_count(divider, count)
        for k in range(8):
            edges[k] += (count ^ after) >> k & 1
        count = after
    assert edges == [48, 24, 12, 6, 3, 2, 1, 1]


@pytest.mark.parametrize("stage", sorted(FLOP_RESET))
def test_every_divider_built_counts(stage):
    for stages in range(1, MAX_DIVIDER_STAGES + 1):
        divider = build_divider(Divider("divider", stage, stages))
        assert check_divider(divider) == 2**stages
        assert next_count(divider, 0) == 1
        check_connections([divider])


@pytest.mark.parametrize("stage", sorted(FLOP_RESET))
def test_every_chain_built_shifts(stage):
    for stages in range(MIN_CHAIN_STAGES, MAX_CHAIN_STAGES + 1):
        chain = build_chain(ShiftChain("chain", stage, stages))
        assert check_chain(chain) == stages
        check_connections([chain])


def rewire(part, name, pin, net):
    inst = next(inst for inst in part.instances if inst.name == name)
    inst.pins[pin] = net


def test_divider_with_a_carry_from_the_wrong_stage_fails():
    divider = build_divider(Divider("divider", "uguisu_acff_1", 8))
    rewire(divider, "divider_carry_5", "B", "divider_q_3")
    message = "stages 8 to 1 go from 00000111 to 00011000 on a CLK edge instead of 00001000"
    with pytest.raises(ShuttleCoreError, match=message):
        check_divider(divider)


def test_divider_with_swapped_toggle_fails():
    divider = build_divider(Divider("divider", "sg13g2_dfrbp_1", 3))
    rewire(divider, "divider_toggle_2", "A", "divider_q_1")
    message = "stages 3 to 1 go from 001 to 000 on a CLK edge instead of 010"
    with pytest.raises(ShuttleCoreError, match=message):
        check_divider(divider)


def test_divider_without_its_tie_fails():
    divider = build_divider(Divider("divider", "uguisu_acff_1", 8))
    divider.instances = [inst for inst in divider.instances if inst.name != "divider_tie_high"]
    with pytest.raises(ShuttleCoreError, match="nothing sets divider_stage_1's D"):
        check_divider(divider)
    with pytest.raises(ShuttleCoreError, match="net divider_enable_1 is driven by nothing"):
        check_connections([divider])


def test_divider_stage_on_another_clock_fails():
    divider = build_divider(Divider("divider", "uguisu_acff_1", 8))
    rewire(divider, "divider_stage_4", "CLK", "divider_q_3")
    with pytest.raises(ShuttleCoreError, match="divider_stage_4 is clocked by divider_q_3"):
        check_divider(divider)


def test_chain_with_a_stage_left_out_fails():
    chain = build_chain(ShiftChain("chain", "uguisu_acff_1", 32))
    chain.instances = [inst for inst in chain.instances if inst.name != "chain_stage_17"]
    with pytest.raises(ShuttleCoreError, match="open at chain_q_17"):
        check_chain(chain)


def test_chain_that_skips_a_stage_fails():
    chain = build_chain(ShiftChain("chain", "sg13g2_dfrbp_1", 32))
    rewire(chain, "chain_stage_3", "D", "chain_q_1")
    with pytest.raises(ShuttleCoreError, match="31 stages between d and chain_q, not 32"):
        check_chain(chain)
    with pytest.raises(ShuttleCoreError, match="net chain_q_2 drives nothing"):
        check_connections([chain])


def test_reference_stage_without_reset_fails():
    chain = build_chain(ShiftChain("chain", "sg13g2_dfrbp_1", 4))
    del chain.instances[2].pins["RESET_B"]
    with pytest.raises(ShuttleCoreError, match="chain_stage_3 is reset by None"):
        check_chain(chain)
    with pytest.raises(ShuttleCoreError, match="chain_stage_3: input RESET_B has no net"):
        check_connections([chain])


def test_two_drivers_on_a_net_fail():
    first = build_chain(ShiftChain("first", "uguisu_acff_1", 4))
    second = build_chain(ShiftChain("second", "uguisu_acff_1", 4))
    rewire(second, "second_stage_2", "Q", "first_q_2")
    message = r"net first_q_2 is driven by first_stage_2\.Q, second_stage_2\.Q"
    with pytest.raises(ShuttleCoreError, match=message):
        check_connections([first, second])


def test_instance_given_twice_fails():
    chain = build_chain(ShiftChain("chain", "uguisu_acff_1", 4))
    spare = Instance("chain_stage_2", "uguisu_acff_1", {"CLK": "clk", "D": "d", "Q": "chain_spare"})
    chain.instances.append(spare)
    with pytest.raises(ShuttleCoreError, match="instances given twice: chain_stage_2"):
        check_connections([chain])


def test_instance_named_as_a_net_fails():
    chain = build_chain(ShiftChain("chain", "uguisu_acff_1", 4))
    chain.instances[0].name = "chain_q_3"
    with pytest.raises(ShuttleCoreError, match="used for both an instance and a net: chain_q_3"):
        check_connections([chain])


def test_unknown_pin_fails():
    chain = build_chain(ShiftChain("chain", "uguisu_acff_1", 4))
    chain.instances[1].pins["Q_N"] = "chain_q_n_2"
    with pytest.raises(ShuttleCoreError, match="chain_stage_2: uguisu_acff_1 has no pin Q_N"):
        check_connections([chain])


def test_generated_netlist_has_the_chains(tmp_path):
    output = tmp_path / "shuttle_core.v"
    generate(CASES / "at_limits.toml", output)
    text = output.read_text()
    assert "  input clk;\n  input d;\n" in text
    assert "uguisu_acff_1 shortest_chain_stage_1 (.CLK(clk), .D(d), .Q(shortest_chain_q));" in text
    assert (
        "sg13g2_dfrbp_1 longest_chain_stage_32 (.CLK(clk), .D(longest_chain_q_31), .Q(longest_chain_q), "
        ".RESET_B(reset_b));" in text
    )
    assert "sg13g2_tiehi longest_divider_tie_high (.L_HI(longest_divider_enable_1));" in text
    assert (
        "sg13g2_xor2_1 longest_divider_toggle_8 (.A(longest_divider_q), .B(longest_divider_enable_8), "
        ".X(longest_divider_d_8));" in text
    )
