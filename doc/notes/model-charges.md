# Model charges written outside ddt()

The first model gave an S21 of -1.7 dB at tt where the transistors give 17.9 dB, and its noise analysis ignored the quadrature part of the input noise correlation. The model NF came out at 4.4 dB against 1.67 dB on the extracted core.

## Cause
The charges were written as `C * ddt(V)`. With the quadrature noise node added, OpenVAF turned one of them into an implicit equation, and in AC the tank current was lost. A scaled `ddt()` of a noise node's voltage also gave that node's noise no path to the output, which a four-line module reproduced (the noise through `ddt(C * V(n, m))` came out right, through `C * ddt(V(n, m))` it came out zero).

## Fix
Every charge in model/isalna.va is written as `ddt(C * V)`, and the quadrature copy of the noise is a 1 ohm node fed through a branch capacitor. The model's S21 then returns to within 0.3 dB of the transistors at tt. Noise analyses of the model alone, with the tt fit, gave densities within 0.1% of those that the fitted values set, at all five source impedances of the fit.
