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


def harmonic(wave, order=1):
    # Phasor X of x(t) = Re(X exp(j order theta)) over one sampled period
    return 2 * np.mean(wave * PHASOR ** order)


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
    """Linear part of the harvester at the carrier and its harmonics.

    Index k of each list is harmonic k + 1. y[k][i, m] is the current into
    node i for 1 V at node m of (port, rf, mid), the other two held at 0 V.
    The other rows give a node voltage or a coil current for the same drives,
    so any of them is the row times the vector (v_port, v_rf, v_mid).
    """

    def __init__(self, y, gate_n, gate_p, grf, coil_l1, coil_l2, gate_n_dc, gate_p_dc, bias, vdd):
        self.y = [np.asarray(value, dtype=complex) for value in y]
        self.gate_n = [np.asarray(value, dtype=complex) for value in gate_n]
        self.gate_p = [np.asarray(value, dtype=complex) for value in gate_p]
        self.grf = [np.asarray(value, dtype=complex) for value in grf]
        self.coil_l1 = [np.asarray(value, dtype=complex) for value in coil_l1]
        self.coil_l2 = [np.asarray(value, dtype=complex) for value in coil_l2]
        self.harmonics = len(self.y)
        for rows in (self.gate_n, self.gate_p, self.grf, self.coil_l1, self.coil_l2):
            if len(rows) != self.harmonics:
                raise ModelError("the network rows cover %d harmonics, not %d" % (len(rows), self.harmonics))
        self.gate_n_dc = gate_n_dc
        self.gate_p_dc = gate_p_dc
        self.bias = bias
        self.vdd = vdd

    def drive(self, order, emf, v_mid):
        """Port and rf voltages at one harmonic for a source EMF and a mid phasor.

        No current leaves rf except through the network, and the port sees
        the source through 50 ohm (the EMF is zero above the carrier). At the
        carrier this is the match's input transformation and passive gain
        (Karami and Moez, Section III-A, eq. 15 to 17), and the gate rows give
        the gate branch (Section III-E, eq. 21), both taken from the AC
        block simulation instead of lumped values (doc/model.rst).
        """
        y = self.y[order - 1]
        matrix = np.array([[y[0, 0] + 1 / RS, y[0, 1]], [y[1, 0], y[1, 1]]])
        right = np.array([emf / RS - y[0, 2] * v_mid, -y[1, 2] * v_mid])
        v_port, v_rf = np.linalg.solve(matrix, right)
        return np.array([v_port, v_rf, v_mid])


class Harvester:
    """The doubler driven through its network, solved by harmonic balance."""

    def __init__(self, network, m1, m2):
        self.network = network
        self.m1 = m1
        self.m2 = m2

    def nodes(self, emf, unknown):
        """(v_port, v_rf, v_mid) at each harmonic, from mid's phasors."""
        return [self.network.drive(order, emf if order == 1 else 0.0,
                                   complex(unknown[2 * order - 1], unknown[2 * order]))
                for order in range(1, self.network.harmonics + 1)]

    def waveforms(self, nodes, v_dc):
        """Mid and gate waveforms over one period, and the branch currents.

        Mid and each gate carry the carrier and its harmonics. Each gate
        swings about its divider tap, its exact mean, and mid about its DC
        level v_dc.
        """
        network = self.network
        mid = np.full(SAMPLES, v_dc)
        gate_n = np.full(SAMPLES, network.gate_n_dc)
        gate_p = np.full(SAMPLES, network.gate_p_dc)
        for order, voltages in enumerate(nodes, start=1):
            turn = np.exp(1j * order * THETA)
            mid += np.real(voltages[2] * turn)
            gate_n += np.real((network.gate_n[order - 1] @ voltages) * turn)
            gate_p += np.real((network.gate_p[order - 1] @ voltages) * turn)
        # M1 from vss into mid, M2 from mid into the cell
        current_m1 = self.m1(gate_p, mid)
        current_m2 = self.m2(gate_n, mid)
        return mid, current_m1, current_m2

    def residual(self, emf, unknown):
        nodes = self.nodes(emf, unknown)
        mid, current_m1, current_m2 = self.waveforms(nodes, unknown[0])
        drawn = current_m2 - current_m1
        # Charge balance per cycle: CR passes no DC, so M1 brings what M2 takes
        # (Karami and Moez, Section III, eq. 7)
        residual = [np.mean(drawn)]
        # Kirchhoff at mid for each harmonic, the devices drawing I2 - I1
        for order, voltages in enumerate(nodes, start=1):
            mismatch = self.network.y[order - 1][2] @ voltages + harmonic(drawn, order)
            residual += [mismatch.real, mismatch.imag]
        return np.array(residual) * 1e3

    def solve(self, pin_dbm, guess=None, iterations=100):
        emf = source_emf(available_power(pin_dbm))
        size = 1 + 2 * self.network.harmonics
        if guess is None:
            guess = np.zeros(size)
            guess[0] = self.network.vdd / 2
        unknown = np.array(guess, dtype=float)
        residual = self.residual(emf, unknown)
        # Residuals are in mA, so 1e-7 is 0.1 nA
        for _ in range(iterations):
            if np.max(np.abs(residual)) < 1e-7:
                break
            jacobian = np.empty((size, size))
            for k in range(size):
                step = np.zeros(size)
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
        nodes = self.nodes(emf, unknown)
        mid, current_m1, current_m2 = self.waveforms(nodes, unknown[0])
        drawn = current_m2 - current_m1
        vdd = network.vdd

        # Carrier power and reflection at the port
        carrier = nodes[0]
        current_port = (emf - carrier[0]) / RS
        p_port = 0.5 * np.real(carrier[0] * np.conj(current_port))
        impedance = carrier[0] / current_port
        gamma = (impedance - RS) / (impedance + RS)

        # Harmonics leave through the port into the source resistance
        p_harmonics = sum(0.5 * abs(voltages[0]) ** 2 / RS for voltages in nodes[1:])

        # Coil and device power at every harmonic
        p_l1 = p_l2 = p_devices = 0.0
        for order, voltages in enumerate(nodes, start=1):
            coil_l1 = network.coil_l1[order - 1] @ voltages
            coil_l2 = network.coil_l2[order - 1] @ voltages
            grf = network.grf[order - 1] @ voltages
            p_l1 += 0.5 * np.real((voltages[0] - voltages[1]) * np.conj(coil_l1))
            p_l2 += 0.5 * np.real((voltages[1] - grf) * np.conj(coil_l2))
            # Power into the devices (Karami and Moez, Section III, eq. 5)
            p_devices += 0.5 * np.real(voltages[2] * np.conj(harmonic(drawn, order)))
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
            "rf_v": abs(carrier[1]),
            "mid_v": abs(carrier[2]),
            "mid_dc_v": unknown[0],
            "gate_n_v": abs(network.gate_n[0] @ carrier),
            "gate_p_v": abs(network.gate_p[0] @ carrier),
            "reflection_pts": points * (p_avail - p_port),
            "harmonics_pts": points * p_harmonics,
            "l1_pts": points * p_l1,
            # The gate path is the rest of the linear network: L2, the feed
            # resistors and the gates
            "gate_path_pts": points * (p_port - p_harmonics - p_l1 - p_devices),
            "l2_pts": points * p_l2,
            "conduction_pts": points * conduction,
            "reverse_pts": points * reverse,
            "bias_pts": points * vdd * network.bias,
            # Matching loss as the specification splits it: reflection, L1
            # and the gate path
            "matching_pts": points * (p_avail - p_harmonics - p_devices),
        }


def loss_total(report):
    """Sum of PCE and every loss, which the energy balance makes 100."""
    return (report["pce_pct"] + report["reflection_pts"] + report["harmonics_pts"] + report["l1_pts"]
            + report["gate_path_pts"] + report["conduction_pts"] + report["reverse_pts"] + report["bias_pts"])
