.subckt ind_ct p n ct

* the pdk has no inductor model, so ideal l, r, c and k stand in for the drawn centre-tapped spiral
* 2.66 nh differential resonates the extracted summing node at 5.8 ghz, with series loss for q = 10 there
.param lhalf=0.83n kcoup=0.6 qind=10 fres=5.8g
.param rhalf={2*3.14159265*fres*lhalf*(1+kcoup)/qind}

l1 p a {lhalf}
r1 a ct {rhalf}
l2 ct b {lhalf}
r2 b n {rhalf}
k12 l1 l2 {kcoup}
cw p n 8f
.ends ind_ct
