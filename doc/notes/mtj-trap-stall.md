# MTJ model stalls under trapezoidal integration

## Symptom

The first model contributed the whole state equation inside the branch that pins the angle at the operating point:

```
if ($abstime > 0 && mode != 2)
  I(x) <+ 1e-9 * (ddt(V(x)) - rate);
else
  I(x) <+ V(x);
```

Every junction that had switched and then sat at rest with no current, or with current toward AP, needed about 20 Newton iterations a time point under trapezoidal integration. The time step fell to a few picoseconds and the check bench ran for minutes instead of a fraction of a second. Junctions that had not switched were unaffected, and `method=gear` hid the problem.

## Cause

OpenVAF realizes `$abstime` as an extra implicit equation (visible in ngspice as `N...#implicit_equation_0`). A `ddt` gated by a condition on that node converges badly once the angle is far from its starting value. The same branch conditioned on a parameter alone converges in two iterations a point.

## Fix

The `ddt` term is contributed unconditionally and only the static terms sit in the branch:

```
I(x) <+ ddt(1e-9 * V(x));
if ($abstime > 0 && mode != 2)
  I(x) <+ -1e-9 * rate;
else
  I(x) <+ V(x);
```

At an operating point the `ddt` term is zero, so the angle is still pinned to the stated state. A stress run with repeated writes in both directions takes two iterations a point at time steps from 5 ps to 1 ns, under both trap and gear.
