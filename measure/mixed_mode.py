# ============================================================================
# mixed_mode.py      differential and common-mode two-ports
# ============================================================================
from measure import MeasurementError

# The bench's port order (1 in_p, 2 in_n, 3 out_p, 4 out_n) is the pairing
# that scikit-rf's se2gmm expects for two differential ports: each pair's
# positive and negative ports side by side. It returns d1, d2, c1, c2.


def split(network):
    """Sdd and Scc two-ports (100 ohm and 25 ohm) of a bench four-port."""
    if network.nports != 4:
        raise MeasurementError(f"mixed-mode needs four ports, got {network.nports}")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed.subnetwork([0, 1]), mixed.subnetwork([2, 3])
