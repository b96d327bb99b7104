// ----------------------------------------------------------------------------
// frieze_upmix_model.va    behavioural model of the up-conversion mixer
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module frieze_upmix_model(ifp, ifm, lo, rf);
    inout ifp, ifm, lo, rf;
    electrical ifp, ifm, lo, rf;
    electrical thevenin, series;

    // Terminations
    parameter real rif  = 50.0    from (0:inf);
    parameter real rlo  = 50.0    from (0:inf);

    // Fitted per corner
    parameter real gain = 1.0;
    parameter real vsat = 0.1     from (0:inf);
    parameter real c3   = 0.0     from [0:inf);
    parameter real vlo  = 0.1     from (0:inf);
    parameter real kft  = 0.0;
    parameter real rout = 50.0    from (0:inf);
    parameter real cout = 10e-12  from (0:inf);

    real u, vif, sw;

    analog begin
        // IF 2 x rif to ground, LO rlo to ground
        I(ifp) <+ V(ifp) / rif;
        I(ifm) <+ V(ifm) / rif;
        I(lo)  <+ V(lo) / rlo;

        // Compressive odd IF, smooth LO switching
        u   = V(ifp, ifm) / vsat;
        vif = vsat * tanh(u + c3 * u * u * u);
        sw  = tanh(V(lo) / vlo);

        // Thevenin output: EMF, then rout and cout in series
        V(thevenin) <+ gain * vif * sw + kft * V(lo);
        I(thevenin, series) <+ V(thevenin, series) / rout;
        I(series, rf) <+ cout * ddt(V(series, rf));
    end
endmodule
