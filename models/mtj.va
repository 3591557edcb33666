// MTJ macrospin bench model
// ngspice: `pre_osdi build/models/mtj.osdi` in a .control block (or `osdi` in .spiceinit), `.model NAME mtj`, then `Nname p n NAME mode=0 state=0`

`include "disciplines.vams"
`include "constants.vams"

module mtj(p, n);
inout p, n;
electrical p, n;
electrical x;

// set resistance and TMR
parameter real rp = 5e3 from (0:inf);
parameter real tmr = 1.0 from [0:inf);
parameter real tmr_hot = 0.8 from [0:inf);
parameter real tref = 27;
parameter real thot = 105;
parameter real vhalf = 0.5 from (0:inf);

// set switching thresholds and speed
parameter real icrit = 35e-6 from (0:inf);
parameter real icrit_weak = 19e-6 from (0:inf);
parameter real tau = 0.8e-9 from (0:inf);
parameter real theta0 = 0.1 from (0:0.5);

// select the cell (mode 0 good, 1 weak, 2 fixed, state 0 P, 1 AP)
(* type="instance" *) parameter integer mode = 0 from [0:2];
(* type="instance" *) parameter integer state = 0 from [0:1];
(* type="instance" *) parameter real rfixed = 5e3 from (0:inf);

real tmr_temp, rap, vj, g, theta, eps, istt, rate;
(* desc="AP fraction of the free layer" *) real apfrac;

analog begin
  // derate TMR with temperature and bias
  tmr_temp = tmr + (tmr_hot - tmr) * ($temperature - `P_CELSIUS0 - tref) / (thot - tref);
  vj = V(p, n);
  rap = rp * (1 + tmr_temp / (1 + (vj / vhalf) * (vj / vhalf)));

  // offset the angle from the stated state
  eps = sin(theta0);
  theta = (state ? `M_PI - theta0 : theta0) + V(x);
  apfrac = (1 - cos(theta) / cos(theta0)) / 2;

  // conduct through the junction
  if (mode == 2)
    g = 1 / rfixed;
  else
    g = (1 - apfrac) / rp + apfrac / rap;
  I(p, n) <+ vj * g;

  // apply spin torque, positive toward AP
  // The thermal tilt eps lowers the switching threshold, so the
  // intrinsic current is scaled up to put the DC threshold at icrit.
  istt = (mode == 1 ? icrit_weak : icrit) / pow(1 - pow(eps, 2.0 / 3), 1.5);
  rate = (sin(theta) * (-vj * g / istt - cos(theta)) + eps * cos(theta)) / tau;

  // Pin the angle at every operating point and let it move only once
  // time has advanced, so the stated state never depends on the solver.
  // Keep ddt outside the branch, because OpenVAF makes $abstime an
  // implicit node and a ddt gated by it stalls trap steps after a switch.
  I(x) <+ ddt(1e-9 * V(x));
  if ($abstime > 0 && mode != 2)
    I(x) <+ -1e-9 * rate;
  else
    I(x) <+ V(x);
end

endmodule
