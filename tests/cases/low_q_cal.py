"""Writes low_q_cal.txt, a calibration record of a part whose untrimmed Q is 1.6.

Columns as benches/cal.sp writes them: time, bp, cal_done, code, cal_err. A 40 mV step at 1 us
rings at Q 1.6 (two peaks above 1 mV after the largest), done rises at 16 us with code 27, and a
step at 20 us rings at Q 2.0, both at 1 MHz about a 3 mV offset. Run from the project's root:
python3 tests/cases/low_q_cal.py"""

import math
from pathlib import Path

import numpy as np


def ring(time, q, start, amplitude, f0=1e6):
    omega_0 = 2 * math.pi * f0
    sigma = omega_0 / (2 * q)
    omega_d = math.sqrt(omega_0**2 - sigma**2)
    t = np.maximum(time - start, 0)
    return amplitude * np.exp(-sigma * t) * np.sin(omega_d * t)


time = np.round(np.arange(0, 32e-6, 20e-9), 12)
bp = 0.003 + np.where(time < 12e-6, ring(time, 1.6, 1e-6, 0.03), 0) + np.where(time > 20e-6, ring(time, 2.0, 20e-6, 0.03), 0)
done = np.where(time > 16e-6, 1.2, 0.0)
code = np.where(time > 16e-6, 27.0, 22.0)
error = np.zeros_like(time)
np.savetxt(Path(__file__).with_suffix(".txt"), np.column_stack([time, bp, done, code, error]), fmt="%.6g")
