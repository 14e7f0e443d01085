"""Harvester behavioural model"""

import math

import numpy as np

F0 = 915e6
RS = 50.0
SAMPLES = 256
THETA = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
PHASOR = np.exp(-1j * THETA)


class ModelError(Exception):
    pass


def available_power(pin_dbm):
    return 1e-3 * 10 ** (pin_dbm / 10)


def source_emf(p_avail):
    # EMF amplitude behind 50 ohm, Pavail = Vs^2 / (8 Rs)
    # (Karami and Moez, Section III-A, eq. 16)
    return math.sqrt(8 * RS * p_avail)


def fundamental(wave):
    # Phasor X of x(t) = Re(X exp(j theta)) over one sampled period
    return 2 * np.mean(wave * PHASOR)


class DeviceLaw:
    """Branch current of M1 or M2 against its gate and mid.

    The current is the surface of the device's DC block simulation, read
    bilinearly in asinh(I / scale), so that the exponential subthreshold and
    junction parts interpolate as straight lines and the strong-inversion part
    keeps its shape.
    """

    def __init__(self, gate, mid, current, scale=1e-12):
        self.gate = np.asarray(gate, dtype=float)
        self.mid = np.asarray(mid, dtype=float)
        self.scale = scale
        self.surface = np.arcsinh(np.asarray(current, dtype=float) / scale)
        if self.surface.shape != (self.gate.size, self.mid.size):
            raise ModelError("device surface is %s, not %d x %d" % (self.surface.shape, self.gate.size, self.mid.size))
        if np.any(np.diff(self.gate) <= 0) or np.any(np.diff(self.mid) <= 0):
            raise ModelError("device grid is not increasing")

    def __call__(self, v_gate, v_mid):
        v_gate = np.asarray(v_gate, dtype=float)
        v_mid = np.asarray(v_mid, dtype=float)
        if (v_gate.min() < self.gate[0] or v_gate.max() > self.gate[-1]
                or v_mid.min() < self.mid[0] or v_mid.max() > self.mid[-1]):
            raise ModelError("device law used outside its block simulation: gate %.2f to %.2f V, mid %.2f to %.2f V"
                             % (v_gate.min(), v_gate.max(), v_mid.min(), v_mid.max()))
        row = np.clip(np.searchsorted(self.gate, v_gate) - 1, 0, self.gate.size - 2)
        column = np.clip(np.searchsorted(self.mid, v_mid) - 1, 0, self.mid.size - 2)
        u = (v_gate - self.gate[row]) / (self.gate[row + 1] - self.gate[row])
        w = (v_mid - self.mid[column]) / (self.mid[column + 1] - self.mid[column])
        s = self.surface
        value = ((1 - u) * (1 - w) * s[row, column] + u * (1 - w) * s[row + 1, column]
                 + (1 - u) * w * s[row, column + 1] + u * w * s[row + 1, column + 1])
        return self.scale * np.sinh(value)


class Network:
    """Linear part of the harvester at the carrier, as seen from port, rf and mid.

    y[i, k] is the current into node i for 1 V at node k (the others held at
    0 V). The other rows give a node voltage or a coil current for the same
    drives, so any of them is the row times the vector (v_port, v_rf, v_mid).
    """

    def __init__(self, y, gate_n, gate_p, grf, coil_l1, coil_l2, gate_n_dc, gate_p_dc, bias, vdd):
        self.y = np.asarray(y, dtype=complex)
        self.gate_n = np.asarray(gate_n, dtype=complex)
        self.gate_p = np.asarray(gate_p, dtype=complex)
        self.grf = np.asarray(grf, dtype=complex)
        self.coil_l1 = np.asarray(coil_l1, dtype=complex)
        self.coil_l2 = np.asarray(coil_l2, dtype=complex)
        self.gate_n_dc = gate_n_dc
        self.gate_p_dc = gate_p_dc
        self.bias = bias
        self.vdd = vdd

    def drive(self, emf, v_mid):
        """Port and rf voltages for a source EMF and a mid phasor.

        No current leaves rf except through the network, and the port sees
        the source through 50 ohm. This is the match's input transformation
        and passive gain (Karami and Moez, Section III-A, eq. 15 to 17) and
        the gate branch (Section III-E, eq. 21), both taken from the AC
        block simulation instead of lumped values (doc/model.rst).
        """
        y = self.y
        matrix = np.array([[y[0, 0] + 1 / RS, y[0, 1]], [y[1, 0], y[1, 1]]])
        right = np.array([emf / RS - y[0, 2] * v_mid, -y[1, 2] * v_mid])
        v_port, v_rf = np.linalg.solve(matrix, right)
        return np.array([v_port, v_rf, v_mid])


class Harvester:
    def __init__(self, network, m1, m2):
        self.network = network
        self.m1 = m1
        self.m2 = m2

    def waveforms(self, nodes, v_dc):
        """Mid and gate waveforms over one period, and the branch currents.

        Mid and each gate are sinusoids at the carrier, as the input is in
        Karami and Moez, Section III. Each gate swings about its divider
        tap, its exact mean, and mid about its DC level v_dc.
        """
        network = self.network
        mid = v_dc + np.real(nodes[2] * np.exp(1j * THETA))
        gate_n = network.gate_n_dc + np.real((network.gate_n @ nodes) * np.exp(1j * THETA))
        gate_p = network.gate_p_dc + np.real((network.gate_p @ nodes) * np.exp(1j * THETA))
        # M1 from vss into mid, M2 from mid into the cell
        current_m1 = self.m1(gate_p, mid)
        current_m2 = self.m2(gate_n, mid)
        return mid, current_m1, current_m2

    def residual(self, emf, unknown):
        v_mid = complex(unknown[0], unknown[1])
        nodes = self.network.drive(emf, v_mid)
        mid, current_m1, current_m2 = self.waveforms(nodes, unknown[2])
        # Kirchhoff at mid for the carrier, the devices drawing I2 - I1
        mismatch = self.network.y[2] @ nodes + fundamental(current_m2 - current_m1)
        # Charge balance per cycle: CR passes no DC, so M1 brings what M2 takes
        # (Karami and Moez, Section III, eq. 7)
        balance = np.mean(current_m2 - current_m1)
        return np.array([mismatch.real, mismatch.imag, balance]) * 1e3

    def solve(self, pin_dbm, guess=None, iterations=100):
        emf = source_emf(available_power(pin_dbm))
        if guess is None:
            guess = np.array([0.0, 0.0, self.network.vdd / 2])
        unknown = np.array(guess, dtype=float)
        residual = self.residual(emf, unknown)
        # Residuals are in mA, so 1e-7 is 0.1 nA
        for _ in range(iterations):
            if np.max(np.abs(residual)) < 1e-7:
                break
            jacobian = np.empty((3, 3))
            for k in range(3):
                step = np.zeros(3)
                step[k] = 1e-6
                jacobian[:, k] = (self.residual(emf, unknown + step) - residual) / 1e-6
            change = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
            # Damp the step until the residual falls
            scale = 1.0
            while scale > 1e-4:
                trial = unknown + scale * change
                try:
                    trial_residual = self.residual(emf, trial)
                except ModelError:
                    trial_residual = None
                if trial_residual is not None and np.linalg.norm(trial_residual) < np.linalg.norm(residual):
                    unknown, residual = trial, trial_residual
                    break
                scale /= 2
            else:
                # A stall under 10 nA is the rounding floor, not a failure
                if np.max(np.abs(residual)) < 1e-5:
                    break
                raise ModelError("no solution at %g dBm: residual %.3g mA" % (pin_dbm, np.linalg.norm(residual)))
        else:
            raise ModelError("no convergence at %g dBm: residual %.3g mA" % (pin_dbm, np.linalg.norm(residual)))
        return unknown

    def sweep(self, powers, start_dbm=-25.0, step_db=1.0):
        """Solve from a low power upward, each point starting from the last."""
        results = {}
        unknown = None
        level = start_dbm
        for target in sorted(powers):
            while level < target:
                unknown = self.solve(level, unknown)
                level = min(level + step_db, target)
            unknown = self.solve(target, unknown)
            results[target] = self.report(target, unknown)
            level = target
        return results

    def report(self, pin_dbm, unknown):
        """PCE, S11 and the loss split, in points of the available power."""
        network = self.network
        p_avail = available_power(pin_dbm)
        emf = source_emf(p_avail)
        nodes = network.drive(emf, complex(unknown[0], unknown[1]))
        mid, current_m1, current_m2 = self.waveforms(nodes, unknown[2])
        vdd = network.vdd

        # Port power and reflection
        current_port = (emf - nodes[0]) / RS
        p_port = 0.5 * np.real(nodes[0] * np.conj(current_port))
        impedance = nodes[0] / current_port
        gamma = (impedance - RS) / (impedance + RS)

        # Coil losses from their currents and voltages
        p_l1 = 0.5 * np.real((nodes[0] - nodes[1]) * np.conj(network.coil_l1 @ nodes))
        p_l2 = 0.5 * np.real((nodes[1] - network.grf @ nodes) * np.conj(network.coil_l2 @ nodes))

        # Power into the devices (Karami and Moez, Section III, eq. 5), then the cell
        p_devices = 0.5 * np.real(nodes[2] * np.conj(fundamental(current_m2 - current_m1)))
        p_cell = vdd * (np.mean(current_m2) - network.bias)

        # Device dissipation, forward and reverse
        # The split closes the energy balance of doc/model.rst exactly.
        loss_m1 = -mid * current_m1
        loss_m2 = (mid - vdd) * current_m2
        conduction = np.mean(loss_m1 * (current_m1 > 0)) + np.mean(loss_m2 * (current_m2 > 0))
        reverse = np.mean(loss_m1 * (current_m1 < 0)) + np.mean(loss_m2 * (current_m2 < 0))

        points = 100 / p_avail
        return {
            "pin_dbm": pin_dbm,
            "pce_pct": points * p_cell,
            "s11_db": 20 * math.log10(max(abs(gamma), 1e-15)),
            "icell_ua": 1e6 * p_cell / vdd,
            "rf_v": abs(nodes[1]),
            "mid_v": abs(nodes[2]),
            "mid_dc_v": unknown[2],
            "gate_n_v": abs(network.gate_n @ nodes),
            "gate_p_v": abs(network.gate_p @ nodes),
            "reflection_pts": points * (p_avail - p_port),
            "l1_pts": points * p_l1,
            # The gate path is the rest of the linear network: L2, the feed
            # resistors and the gates
            "gate_path_pts": points * (p_port - p_l1 - p_devices),
            "l2_pts": points * p_l2,
            "conduction_pts": points * conduction,
            "reverse_pts": points * reverse,
            "bias_pts": points * vdd * network.bias,
        }


def loss_total(report):
    """Sum of PCE and every loss, which the energy balance makes 100."""
    return (report["pce_pct"] + report["reflection_pts"] + report["l1_pts"] + report["gate_path_pts"]
            + report["conduction_pts"] + report["reverse_pts"] + report["bias_pts"])
