`timescale 1ps/1fs

// Real-number model of the Cavel ladder. States are the differential voltages of the five ladder nodes:
// v1, v3, v5 and the gyrators' own cap_cmim nodes i2 and i4. Those two are the only gyrator-internal
// nodes that matter at the cutoff; the gain-cell diode nodes and the V-I emitter nodes sit near 1/gm of
// a diode against a few tens of fF, with poles far above the band, and are left out.
//
// Each transconductor drives its node with i = gm (v + a3 v^3) - go v, where i = (ip - in)/2 is the
// differential current. A node of c a side then follows c dv/dt = 2 i, and the floating c2 and c4 couple
// v1, v3 and v5 through one symmetric capacitance matrix.

module cavel #(
    // defaults: the model bench's block figures at tt (3.3 V, 27 C), reset code 42, high range (sign-off run
    // of commit 8b79d99, drawn core extracted; GO_IN and C1 from signoff sim model --corner tt with Gin at
    // twice the tail)
    parameter real    GM = 1.7847e-3,        // S, plain cell gm at 100 MHz
    parameter real    GO = 8.548e-6,         // S, plain cell output conductance at 100 MHz, cmfb sense included
    parameter integer CODE_REF = 42,         // reset code, where GM and the conductances were read

    // third-order coefficient of one cell's differential input, odd fit of its DC transfer over +-0.2 V
    parameter real    A3 = -0.0060,          // 1/V^2
    parameter real    A3_IN = -0.0060,       // 1/V^2, Gin taken as a plain cell

    // gyrator cells; the return cell runs at k times the plain gm (architecture, ladder, k = 2)
    parameter real    K_RETURN = 2.0,
    parameter real    GO_IN = 39.7e-6,       // S, Gin's output at 100 MHz, twice a plain cell's tail on half-width loads
    parameter real    GO_SENSE = 15.0e-6,    // S, sense cell output, doubled tail and cmfb
    parameter real    GO_RETURN = 15.0e-6,   // S, each output pair of the return cell
    parameter real    GI = -2.43e-6,         // S, input conductance of one V-I stage (the cross quad's is negative)
    parameter real    GM_IN_RATIO = 1.0,     // Gin gm over a plain cell's (gin.sp: within 1 % at tt)

    // capacitance a side, high range: the ladder capacitors with the banks off, every cell and the core's wiring on the node
    parameter real    C1 = 748.6e-15,        // F, v1
    parameter real    C2 = 958.3e-15,        // F, i2
    parameter real    C3 = 1191.6e-15,       // F, v3
    parameter real    C4 = 1261.9e-15,       // F, i4
    parameter real    C5 = 907.1e-15,        // F, v5
    parameter real    CF2 = 350.6e-15,       // F, floating v1 to v3
    parameter real    CF4 = 123.0e-15,       // F, floating v3 to v5

    // low-range banks a side, what each adds when switched on (range_hi low)
    parameter real    CB1 = 2234.9e-15,
    parameter real    CB2 = 2879.5e-15,
    parameter real    CB3 = 3580.7e-15,
    parameter real    CB4 = 3790.3e-15,
    parameter real    CB5 = 2725.3e-15,
    parameter real    CBF2 = 1052.7e-15,
    parameter real    CBF4 = 368.6e-15,

    // output buffer into the sampler (output_buffer bench: flat within 0.1 dB, common mode 0.25 V)
    parameter real    GAIN_OUT = 1.0,
    parameter real    OUT_CM = 0.25,         // V

    parameter integer STEP_FS = 1000         // fixed integration step, 1 ps (RK4)
) (
    input  real        inp, inn,
    input  logic [5:0] code,
    input  logic       range_hi,
    output real        outp, outn
);

    localparam real STEP_S = STEP_FS * 1.0e-15;
    localparam real STEP_PS = STEP_FS / 1000.0;

    // ladder state
    real v1 = 0.0, i2 = 0.0, v3 = 0.0, i4 = 0.0, v5 = 0.0;

    // coefficients at the present code and range
    real gm, gm_return, gm_in, go, go_in, go_sense, go_return;
    real g1, g2, g3, g4, g5;
    real c2_node, c4_node;
    real m11, m12, m13, m22, m23, m33;   // inverse of the v1, v3, v5 capacitance matrix
    logic pins_known = 1'b0;
    logic [6:0] pins_applied = 7'bx;

    function automatic real transfer(input real v, input real a3);
        return v + a3 * v * v * v;
    endfunction

    // dac law: every gain-cell tail is Iu (12 + code); the loads carry the same current
    task automatic retune();
        real scale, ca, cb, cc, fa, fb, det;
        pins_applied = {code, range_hi};
        pins_known = (^{code, range_hi}) !== 1'bx;  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known
        scale = pins_known ? (12.0 + code) / (12.0 + CODE_REF) : 0.0;
        gm = GM * scale;
        gm_return = K_RETURN * gm;
        gm_in = GM_IN_RATIO * gm;
        go = GO * scale;
        go_in = GO_IN * scale;
        go_sense = GO_SENSE * scale;
        go_return = GO_RETURN * scale;

        // node losses: every cell output and V-I input on the node
        g1 = go_in + go + go_return + 2.0 * GI;       // Gin, Gt1, return A; Gt1 and sense A inputs
        g2 = go_sense + GI;                           // sense A; return A input
        g3 = 2.0 * go_return + 2.0 * GI;              // return A and B; sense A and B inputs
        g4 = go_sense + GI;                           // sense B; return B input
        g5 = go_return + go + 2.0 * GI;               // return B, Gt5; sense B and Gt5 inputs

        ca = range_hi === 1'b1 ? C1 : C1 + CB1;
        c2_node = range_hi === 1'b1 ? C2 : C2 + CB2;
        cb = range_hi === 1'b1 ? C3 : C3 + CB3;
        c4_node = range_hi === 1'b1 ? C4 : C4 + CB4;
        cc = range_hi === 1'b1 ? C5 : C5 + CB5;
        fa = range_hi === 1'b1 ? CF2 : CF2 + CBF2;
        fb = range_hi === 1'b1 ? CF4 : CF4 + CBF4;

        // symmetric tridiagonal matrix [ca+fa, -fa, 0; -fa, cb+fa+fb, -fb; 0, -fb, cc+fb], inverted by cofactors
        det = (ca + fa) * ((cb + fa + fb) * (cc + fb) - fb * fb) - fa * fa * (cc + fb);
        m11 = ((cb + fa + fb) * (cc + fb) - fb * fb) / det;
        m12 = fa * (cc + fb) / det;
        m13 = fa * fb / det;
        m22 = (ca + fa) * (cc + fb) / det;
        m23 = (ca + fa) * fb / det;
        m33 = ((ca + fa) * (cb + fa + fb) - fa * fa) / det;
    endtask

    // node currents, then c dv/dt = 2 i
    task automatic slope(input real x1, x2, x3, x4, x5, vin, output real d1, d2, d3, d4, d5);
        real n1, n2, n3, n4, n5;
        n1 = gm_in * transfer(vin, A3_IN) - gm * transfer(x1, A3) - gm_return * transfer(x2, A3) - g1 * x1;
        n2 = gm * (transfer(x1, A3) - transfer(x3, A3)) - g2 * x2;
        n3 = gm_return * (transfer(x2, A3) - transfer(x4, A3)) - g3 * x3;
        n4 = gm * (transfer(x3, A3) - transfer(x5, A3)) - g4 * x4;
        n5 = gm_return * transfer(x4, A3) - gm * transfer(x5, A3) - g5 * x5;
        d1 = 2.0 * (m11 * n1 + m12 * n3 + m13 * n5);
        d3 = 2.0 * (m12 * n1 + m22 * n3 + m23 * n5);
        d5 = 2.0 * (m13 * n1 + m23 * n3 + m33 * n5);
        d2 = 2.0 * n2 / c2_node;
        d4 = 2.0 * n4 / c4_node;
    endtask

    // fixed-step RK4; the input is held over each step
    initial begin
        real vin, h;
        real p1, p2, p3, p4, p5, q1, q2, q3, q4, q5, r1, r2, r3, r4, r5, s1, s2, s3, s4, s5;
        h = STEP_S;
        outp = OUT_CM;
        outn = OUT_CM;
        forever begin
            #(STEP_PS);
            if ({code, range_hi} !== pins_applied) retune();
            if (!pins_known) begin
                // an unknown code or range leaves the ladder where it was and the outputs not a number
                outp = $bitstoreal(64'h7ff8_0000_0000_0000);
                outn = outp;
            end else begin
                vin = inp - inn;
                slope(v1, i2, v3, i4, v5, vin, p1, p2, p3, p4, p5);
                slope(v1 + 0.5 * h * p1, i2 + 0.5 * h * p2, v3 + 0.5 * h * p3, i4 + 0.5 * h * p4,
                      v5 + 0.5 * h * p5, vin, q1, q2, q3, q4, q5);
                slope(v1 + 0.5 * h * q1, i2 + 0.5 * h * q2, v3 + 0.5 * h * q3, i4 + 0.5 * h * q4,
                      v5 + 0.5 * h * q5, vin, r1, r2, r3, r4, r5);
                slope(v1 + h * r1, i2 + h * r2, v3 + h * r3, i4 + h * r4, v5 + h * r5, vin, s1, s2, s3, s4, s5);
                v1 = v1 + h / 6.0 * (p1 + 2.0 * q1 + 2.0 * r1 + s1);
                i2 = i2 + h / 6.0 * (p2 + 2.0 * q2 + 2.0 * r2 + s2);
                v3 = v3 + h / 6.0 * (p3 + 2.0 * q3 + 2.0 * r3 + s3);
                i4 = i4 + h / 6.0 * (p4 + 2.0 * q4 + 2.0 * r4 + s4);
                v5 = v5 + h / 6.0 * (p5 + 2.0 * q5 + 2.0 * r5 + s5);
                outp = OUT_CM + 0.5 * GAIN_OUT * v5;
                outn = OUT_CM - 0.5 * GAIN_OUT * v5;
            end
        end
    end

endmodule
