import numpy as np
import pytest

from wetcap import network


def test_one_rc_settles_with_rc():
    matrix = np.array([[1e-12]])
    conductance = np.array([[1 / 2e3]])
    times = np.linspace(0, 40e-9, 4001)
    response = network.step_response(matrix, conductance, 0, 0, times)
    assert response[-1] == pytest.approx(1.0, abs=1e-6)
    assert network.tail_tau(times, response, (1e-2, 1e-4)) == pytest.approx(2e-9, rel=1e-3)


def test_floating_node_follows_through_its_capacitor():
    # node 1 floats on 1 pF to node 0, which is driven through 1 kohm and has 1 pF to ground: node 1 follows
    # node 0 whole, with the time constant of 1 kohm and 1 pF
    matrix = np.array([[2e-12, -1e-12], [-1e-12, 1e-12]])
    conductance = np.array([[1e-3, 0.0], [0.0, 0.0]])
    times = np.linspace(0, 20e-9, 4001)
    response = network.step_response(matrix, conductance, 0, 1, times)
    assert response[-1] == pytest.approx(1.0, abs=1e-6)
    assert network.tail_tau(times, response, (1e-2, 1e-4)) == pytest.approx(1e-9, rel=1e-3)


def test_sampling_tail_of_a_switch_and_one_branch():
    # one bottom plate through 1 kohm, its 0.5 pF capacitor to the top plate, the top through a 2 kohm switch:
    # the tail is (2 kohm + 1 kohm) 0.5 pF with nothing else on the nodes
    matrix = np.zeros((11, 11))
    matrix[8, 8] = matrix[10, 10] = 0.5e-12
    matrix[8, 10] = matrix[10, 8] = -0.5e-12
    for index in range(11):
        matrix[index, index] += 1e-15
    ohms = [1e3] * 9
    tau = network.sampling_tau(matrix, 2e3, ohms, [0.0] * 9, 1e3, 0.0, (1e-2, 1e-4))
    assert tau == pytest.approx(1.5e-9, rel=1e-2)


def test_no_step_fails():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(network.NetworkError, match="no step"):
        network.tail_tau(times, np.zeros_like(times), (1e-2, 1e-4))


def test_plate_without_capacitance_fails(tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text(".subckt cdac top_p avss\nC1 top_p avss 10f\n.ends\n")
    with pytest.raises(network.NetworkError, match="no capacitance on bot_p0"):
        network.capacitance(path)


def test_missing_array_fails(tmp_path):
    with pytest.raises(network.NetworkError):
        network.capacitance(tmp_path / "cdac.spice")


def test_node_without_ground_capacitance_fails():
    matrix = np.array([[1e-12, -1e-12], [-1e-12, 1e-12]])
    with pytest.raises(network.NetworkError, match="singular"):
        network.step_response(matrix, np.diag([1e-3, 0.0]), 0, 1, np.linspace(0, 1e-9, 11))


def branch_case():
    # plates 7 and 8 each have 0.5 pF to the top plate, every node 1 fF to ground besides
    matrix = np.zeros((11, 11))
    for plate in (7, 8):
        matrix[plate, plate] += 0.5e-12
        matrix[10, 10] += 0.5e-12
        matrix[plate, 10] = matrix[10, plate] = -0.5e-12
    for index in range(11):
        matrix[index, index] += 1e-15
    return matrix


def test_branch_tail_with_the_other_plates_held_at_once_is_eq11():
    # plate 7 held at once: plate 8 drives its 0.5 pF in series with the top plate's 1 pF to ground (plate 7 and
    # the 0.5 pF top load), 1/3 pF, and its own 0.25 pF load, through 200 ohm: 200 x (0.3333 + 0.25 + 0.001) pF
    matrix = branch_case()
    tau = network.branch_tau(matrix, 8, 200.0, [1e-3] * 9, [0.0] * 8 + [0.25e-12], 0.5e-12, (0.3, 1e-2))
    assert tau == pytest.approx(200.0 * (0.5 * 1.0 / 1.5 + 0.25 + 0.001) * 1e-12, rel=1e-2)


def test_branch_tail_is_slower_where_a_plate_is_held_slowly():
    # plate 7 held through 1 kohm, five times the rail switch: plate 8 first drives the series of the top plate
    # with plate 7 floating, then the held plate's load too, so its tail is longer than with plate 7 held at once
    fast = network.branch_tau(branch_case(), 8, 200.0, [1e-3] * 9, [0.0] * 8 + [0.25e-12], 0.5e-12, (0.3, 1e-2))
    slow = network.branch_tau(branch_case(), 8, 200.0, [1e3] * 9, [0.0] * 8 + [0.25e-12], 0.5e-12, (0.3, 1e-2))
    assert slow > fast * 1.05


def test_branch_tail_with_a_wrong_plate_count_fails():
    with pytest.raises(network.NetworkError, match="8 plate resistances"):
        network.branch_tau(branch_case(), 8, 200.0, [1e-3] * 8, [0.0] * 9, 0.5e-12, (0.3, 1e-2))
