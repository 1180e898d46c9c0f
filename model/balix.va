`include "disciplines.vams"
`include "constants.vams"

module balix(vcc, gnd, ifp, ifn, lop, lon, rfp, rfn);
    inout vcc, gnd, ifp, ifn, lop, lon, rfp, rfn;
    electrical vcc, gnd, ifp, ifn, lop, lon, rfp, rfn;
    electrical gp, gn;   // transconductor gates
    electrical cp, cn;   // gate capacitance
    electrical shift;    // level-shift follower output, differential
    electrical tin;      // TIA input current times rscale, after its pole
    electrical tia;      // TIA output, differential
    electrical emf;      // follower output, open circuit, differential

    // IF COUPLING
    parameter real cc = 200p from (0:inf);     // coupling capacitor a side
    parameter real cg = 50p from (0:inf);      // gate capacitance a side
    parameter real rg = 1 from (0:inf);        // series resistance of the gate capacitance
    parameter real rb = 1k from (0:inf);       // gate bias resistor a side

    // TRANSCONDUCTOR
    parameter real k = 5m from (0:inf);        // half mu Cox W/L, the same for M1 to M4
    parameter real vb = 0.8 from (0:inf);      // level shift
    parameter real a0 = 0.15;                  // overdrive of M3 and M4 at rest
    parameter real delta = 0.05 from (0:inf);  // width of the turn-on knee
    parameter real theta = 0 from [0:inf);     // mobility reduction
    parameter real gf = 0.8 from (0:inf);      // follower gain
    parameter real tauf = 0 from [0:inf);      // follower pole
    parameter real tauz = 0 from [0:inf);      // follower zero, gate-source feedthrough

    // QUAD AND LO
    parameter real rlo = 50 from (0:inf);      // LO port resistance a side
    parameter real vsw = 0.1 from (0:inf);     // switching width of the LO at the port
    parameter real alpha = 1;                  // scales the commutated current to the quad's conversion
    parameter real gft = 0;                    // LO feedthrough into the TIA input

    // TIA
    parameter real rscale = 1k from (0:inf);   // scales the TIA input current into a voltage
    parameter real taut = 0 from [0:inf);      // TIA pole
    parameter real gt = 1 from (0:inf);        // open transfer in V/V of rscale times the current
    parameter real at = 0 from [0:inf);        // TIA error voltage scale
    parameter real yt = 1 from (0:inf);        // TIA clip level
    parameter real ct = 0;                     // TIA cubic error

    // FOLLOWERS AND OUTPUT
    parameter real go = 1 from (0:inf);        // open transfer of the followers
    parameter real ao = 0 from [0:inf);        // follower error voltage scale
    parameter real yo = 1 from (0:inf);        // follower clip level, differential EMF
    parameter real co = 0;                     // follower cubic error
    parameter real rout = 25 from (0:inf);     // output resistance a side
    parameter real vocm = 0;                   // output common mode
    parameter real idd = 0 from [0:inf);       // supply current

    real vg, itca, iquad;

    // Square law above threshold, joined smoothly to zero below it, with mobility reduction
    analog function real square;
        input x, knee, reduction;
        real x, knee, reduction, on;
        begin
            on = 0.5 * (x + sqrt(x * x + 4 * knee * knee));
            square = on * on / (1 + reduction * on);
        end
    endfunction

    // Inverse tanh, carried on linearly past 0.999 so that a Newton step never leaves its domain
    analog function real atanhx;
        input u;
        real u, last, magnitude;
        begin
            last = 0.999;
            magnitude = abs(u);
            if (magnitude < last)
                atanhx = atanh(u);
            else if (u > 0)
                atanhx = atanh(last) + (magnitude - last) / (1 - last * last);
            else
                atanhx = -atanh(last) - (magnitude - last) / (1 - last * last);
        end
    endfunction

    // Cube within the clip level, carried on along its tangent beyond it
    analog function real cube;
        input y, clip;
        real y, clip;
        begin
            if (abs(y) < clip)
                cube = y * y * y;
            else if (y > 0)
                cube = clip * clip * (3 * y - 2 * clip);
            else
                cube = clip * clip * (3 * y + 2 * clip);
        end
    endfunction

    analog begin
        // IF COUPLING AND GATES
        I(ifp, gp) <+ cc * ddt(V(ifp, gp));
        I(ifn, gn) <+ cc * ddt(V(ifn, gn));
        I(gp, gnd) <+ V(gp, gnd) / rb;
        I(gn, gnd) <+ V(gn, gnd) / rb;
        I(gp, cp) <+ V(gp, cp) / rg;
        I(gn, cn) <+ V(gn, cn) / rg;
        I(cp, gnd) <+ cg * ddt(V(cp, gnd));
        I(cn, gnd) <+ cg * ddt(V(cn, gnd));
        vg = V(gp, gn);

        // LEVEL-SHIFT FOLLOWERS
        I(shift, gnd) <+ V(shift, gnd) + tauf * ddt(V(shift, gnd)) - gf * (vg + tauz * ddt(vg));

        // BIAS-OFFSET PAIR
        // M1 and M2 take the gates at an overdrive of a0 + vb, M3 and M4 the shifted gates at a0.
        itca = k * (square(a0 + vb + vg / 2, delta, theta) - square(a0 + vb - vg / 2, delta, theta)
                  - square(a0 + V(shift, gnd) / 2, delta, theta) + square(a0 - V(shift, gnd) / 2, delta, theta));

        // QUAD
        I(lop, gnd) <+ V(lop, gnd) / rlo;
        I(lon, gnd) <+ V(lon, gnd) / rlo;
        iquad = alpha * itca * tanh(V(lop, lon) / vsw) + gft * V(lop, lon);

        // TIA
        // The output y solves gt x = y + at atanh(y / yt) + ct y^3: a feedback pair that clips at yt.
        I(tin, gnd) <+ V(tin, gnd) + taut * ddt(V(tin, gnd)) - rscale * iquad;
        I(tia, gnd) <+ V(tia, gnd) + at * atanhx(V(tia, gnd) / yt) + ct * cube(V(tia, gnd), yt) - gt * V(tin, gnd);

        // FOLLOWERS AND OUTPUT
        I(emf, gnd) <+ V(emf, gnd) + ao * atanhx(V(emf, gnd) / yo) + co * cube(V(emf, gnd), yo) - go * V(tia, gnd);
        I(rfp, gnd) <+ (V(rfp, gnd) - vocm - V(emf, gnd) / 2) / rout;
        I(rfn, gnd) <+ (V(rfn, gnd) - vocm + V(emf, gnd) / 2) / rout;

        // SUPPLY
        I(vcc, gnd) <+ idd;
    end
endmodule
