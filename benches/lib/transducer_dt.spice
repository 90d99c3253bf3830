* Transducer behind the gate-referred equivalent of a device temperature offset
* T is the offset in kelvin as a voltage (1 V = 1 K). The dt_* parameters come from the fit
* that each bench run makes at its own corner (benches/lib/orthem.py, fit_shift).
.subckt transducer_dt D G S B T

* fit coordinates, held inside the fitted range
Bx X 0 V = min(max(V(G,S), {dt_vgs_lo}), {dt_vgs_hi}) - {dt_vgs0}
By Y 0 V = min(max(V(S,B), {dt_vsb_lo}), {dt_vsb_hi}) - {dt_vsb0}
Ba1 A1 0 V = {dt_c100} + {dt_c110}*V(X) + {dt_c120}*V(X)*V(X)
+ + ({dt_c101} + {dt_c111}*V(X) + {dt_c121}*V(X)*V(X)) * V(Y)
+ + ({dt_c102} + {dt_c112}*V(X) + {dt_c122}*V(X)*V(X)) * V(Y)*V(Y)
Ba2 A2 0 V = {dt_c200} + {dt_c210}*V(X) + {dt_c220}*V(X)*V(X)
+ + ({dt_c201} + {dt_c211}*V(X) + {dt_c221}*V(X)*V(X)) * V(Y)
+ + ({dt_c202} + {dt_c212}*V(X) + {dt_c222}*V(X)*V(X)) * V(Y)*V(Y)
Ba3 A3 0 V = {dt_c300} + {dt_c310}*V(X) + {dt_c320}*V(X)*V(X)
+ + ({dt_c301} + {dt_c311}*V(X) + {dt_c321}*V(X)*V(X)) * V(Y)
+ + ({dt_c302} + {dt_c312}*V(X) + {dt_c322}*V(X)*V(X)) * V(Y)*V(Y)

* gate shift
Bshift GI G V = V(T) * (V(A1) + V(T) * (V(A2) + V(T) * V(A3)))
X1 D GI S B ot_transducer
.ends transducer_dt
