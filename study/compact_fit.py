#!/usr/bin/env python3
"""EKV fit of the rectifier devices"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from model import blocks

BOLTZMANN_OVER_Q = 8.617333e-5
PHI = 0.8


def interpolation(x):
    return np.logaddexp(0, x / 2) ** 2


def pinch_off(gate, threshold, gamma):
    # EKV pinch-off voltage with body effect, bulk referenced
    root = np.sqrt(PHI) + gamma / 2
    return gate - threshold - gamma * (np.sqrt(np.maximum(gate - threshold + root * root, 1e-9)) - root)


def ekv(parameters, gate, source, drain, thermal):
    threshold, gamma, log_specific, theta, modulation = parameters
    pinch = pinch_off(gate, threshold, abs(gamma))
    forward = interpolation((pinch - source) / thermal)
    reverse = interpolation((pinch - drain) / thermal)
    mobility = 1 + abs(theta) * (np.sqrt(forward) + np.sqrt(reverse)) * thermal
    return np.exp(log_specific) * (forward - reverse) * (1 + modulation * np.abs(drain - source)) / mobility


def fit(device, folder, vdd, temperature):
    thermal = BOLTZMANN_OVER_Q * (273.15 + temperature)
    if device == "m1":
        gate, mid, current = blocks.read_grid(os.path.join(folder, "m1_iv.txt"), ("v(gate_p)", "v(mid)", "i(vmid)"))
        sign, rail = -1.0, 0.0
    else:
        gate, mid, current = blocks.read_grid(os.path.join(folder, "m2_iv.txt"), ("v(gate_n)", "v(mid)", "i(vcell)"))
        sign, rail = 1.0, vdd
    gate, mid = np.meshgrid(gate, mid, indexing="ij")
    gate, mid, current = gate.ravel(), mid.ravel(), current.ravel()

    # Keep the region that the gate swing reaches, body at mid
    keep = (np.abs(gate - mid) < 1.3) & (sign * (rail - mid) > -0.85)
    gate, mid, current = gate[keep], mid[keep], current[keep]
    bulk_gate = sign * (gate - mid)
    bulk_source = sign * (rail - mid)

    # Take the junction from the most-off gate
    off = bulk_gate < -1.25
    forward = off & (bulk_source < -0.5)
    slope, offset = np.polyfit(-bulk_source[forward], np.log(np.abs(current[forward])), 1)
    junction = np.exp(offset) * np.expm1(-bulk_source / (1 / slope)) * (bulk_source < 0)
    channel = current - junction

    # Fit in asinh(I / 1 nA) by damped Gauss-Newton
    def residual(parameters):
        return (np.arcsinh(ekv(parameters, bulk_gate, bulk_source, 0 * bulk_source, thermal) / 1e-9)
                - np.arcsinh(channel / 1e-9))

    parameters = np.array([0.4, 0.5, np.log(1e-5), 0.1, 0.05])
    damping = 1e-2
    for _ in range(300):
        value = residual(parameters)
        jacobian = np.empty((value.size, parameters.size))
        for k in range(parameters.size):
            step = np.zeros(parameters.size)
            step[k] = 1e-6 * max(1.0, abs(parameters[k]))
            jacobian[:, k] = (residual(parameters + step) - value) / step[k]
        normal = jacobian.T @ jacobian
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ value)
        if np.sum(residual(parameters + change) ** 2) < np.sum(value ** 2):
            parameters = parameters + change
            damping *= 0.3
        else:
            damping *= 10

    model = ekv(parameters, bulk_gate, bulk_source, 0 * bulk_source, thermal)
    large = np.abs(channel) > 1e-4
    error = np.abs(model[large] / channel[large] - 1)
    print("%s: threshold %.3f V, gamma %.3f V^0.5, specific current %.3g A, theta %.3g, modulation %.3g"
          % (device, parameters[0], abs(parameters[1]), np.exp(parameters[2]), abs(parameters[3]), parameters[4]))
    print("%s: junction %.3g A, n %.3f" % (device, np.exp(offset), slope ** -1 / thermal))
    print("%s: error above 100 uA, median %.0f %%, 90th percentile %.0f %%, largest %.0f %%"
          % (device, 100 * np.median(error), 100 * np.percentile(error, 90), 100 * error.max()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="block simulation folder of a model run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    arguments = parser.parse_args()
    # M2 is left out, because its junction fit fails on the most-off gate
    fit("m1", arguments.folder, arguments.vdd, arguments.temp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
