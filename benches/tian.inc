* ----------------------------------------------------------------------------------------------
* tian.inc -- loop gain by double injection (Tian)
* ----------------------------------------------------------------------------------------------
* Probe at a loop's break: "Vt<x> b a" (a driving, b driven) and "It<x> 0 b"; run 1 excites the
* voltage source, run 2 the current source (definitions in doc/benches.rst):
*   T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2))
