// Lorentz-force MEMS magnetometer: one shuttle between two parallel-plate stators.
`include "constants.vams"
`include "disciplines.vams"

module mems(s1, s2, a, b, cmon);
    inout s1, s2, a, b, cmon;
    electrical s1, s2, a, b, cmon;
    electrical pos, vel;                        // position in nm, velocity in mm/s

    parameter real f0 = 28.3e3 from (0:inf);        // Hz, resonance with the bias spring included
    parameter real q = 1000 from (0:inf);
    parameter real vbias = 3.0;                     // V, rotor to stator
    parameter real mass = 10e-9 from (0:inf);       // kg, keeps the Duffing shift at 0.1 um to 5 % of f0/(2q)
    parameter real c0 = 1e-12 from (0:inf);         // F, each stator at rest
    parameter real gap = 2e-6 from (0:inf);         // m
    parameter real stop = 1.6e-6 from (0:gap);      // m
    parameter real bfield = 2.5;                    // T, about 100 fF peak of C1 - C2 at 10 uA
    parameter real length = 1e-3 from (0:inf);      // m, spring length carrying the drive current
    parameter real rspring = 1e3 from (0:inf);      // Ohm, a to b
    parameter real idrive = 10e-6;                  // A, square-wave amplitude assumed for the initial orbit

    real w0, kel, kmech, kstop, wstop, damp, amp, x0, v0;
    real x, v, vr, v1, v2, cap1, cap2, charge1, charge2, ilorentz, ftotal;

    analog function real ramp;                  // smooth max(d, 0)
        input d, w;
        real d, w;
        ramp = 0.5 * d * (1 + tanh(d / w));
    endfunction

    analog begin
        // MECHANICS
        w0 = `M_TWO_PI * f0;
        kel = 2 * c0 * vbias * vbias / (gap * gap);
        kmech = mass * w0 * w0 + kel;
        damp = mass * w0 / q;
        kstop = 100 * kmech;                    // contact rings near 10 f0, which a 1 us step still follows
        wstop = 10e-9;

        // Steady orbit at t = 0 for a square wave that is positive in the first half period.
        // The fundamental lags by 90 degrees at resonance, and the odd harmonics add -w0*amp/(4q) to the velocity.
        amp = q * bfield * length * (4 / `M_PI) * idrive / (mass * w0 * w0);
        x0 = -amp;
        v0 = -w0 * amp / (4 * q);

        x = 1e-9 * V(pos);
        v = 1e-3 * V(vel);

        // STATORS
        vr = 0.5 * (V(a) + V(b));
        v1 = vr - V(s1);
        v2 = vr - V(s2);
        cap1 = c0 * gap / (gap - x);
        cap2 = c0 * gap / (gap + x);
        charge1 = -cap1 * v1;
        charge2 = -cap2 * v2;

        // The rotor has no node of its own, so its charge returns through both spring ends.
        I(s1, a) <+ 0.5 * ddt(charge1);
        I(s1, b) <+ 0.5 * ddt(charge1);
        I(s2, a) <+ 0.5 * ddt(charge2);
        I(s2, b) <+ 0.5 * ddt(charge2);

        // SPRING CURRENT
        ilorentz = (V(a, b) - bfield * length * v) / rspring;
        I(a, b) <+ ilorentz;

        // FORCES
        ftotal = bfield * length * ilorentz
              + 0.5 * v1 * v1 * c0 * gap / ((gap - x) * (gap - x))
              - 0.5 * v2 * v2 * c0 * gap / ((gap + x) * (gap + x))
              - kmech * x - damp * v
              - kstop * (ramp(x - stop, wstop) - ramp(-x - stop, wstop));

        // Integrate in mm/s and nm, so that the simulator's voltage tolerances fit the state.
        // The initial state is added outside idt because OpenVAF restarts a nonzero idt
        // initial condition from zero at the first time step.
        // Each integral is kept a million times smaller and scaled up after idt. At rest the
        // absolute charge tolerance would otherwise chase femtometre motion and reject most steps.
        V(vel) <+ 1e3 * v0 + 1e6 * idt(1e-3 * ftotal / mass, 0);
        V(pos) <+ 1e9 * x0 + 1e6 * idt(1e3 * v, 0);

        // MONITOR
        V(cmon) <+ 1e15 * (cap1 - cap2);
    end
endmodule
