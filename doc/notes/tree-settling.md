# Tree capacitance slows mid-code settling

## 1 Failure

The first tree used the same gate at every level (NMOS 1 um, PMOS 2 um, L 0.13 um).
In the string and tree unit bench (`benches/unit/string_tree.sp`) vsel at code 32
took 67 ns at tt to come within 1.6 mV after S_top closed, against 25 ns at
code 63. The tail was a single exponential of about 17 ns.

## 2 Cause

Every level of the tree has one gate of each pair closed, so every inner node is
held by some tap, and the whole tree hangs on the string through the closed
gates. Junctions, closed channels and wiring add about 1 pF along the string,
several times the tap wiring alone. The slowest mode of the string, near
R_string x C_string / pi^2, then sits near 17 ns, and a mid-code tap sees it at
full weight.

## 3 Fix

The gate widths now grow toward vsel as one over the square root of the gate
count in each level (NMOS 0.5, 0.7, 1, 1.4, 2 and 2.8 um from the taps, PMOS
twice as wide). The path resistance is that of the uniform tree, and the
capacitance on the string falls by about a quarter. The results below are for
the fixed tree.

| corner  | code 32 settling (ns) | code 63 settling (ns) |
|---------|-----------------------|-----------------------|
| tt      | 59                    | 21                    |
| ss_cold | 84                    | 28                    |

Code 63, the wake-up code, stays inside its 30 ns share of wake-up. Mid-code
settling after a string wake-up is still slow, and narrower gates at the taps
would trade it against source resistance at code 0.
