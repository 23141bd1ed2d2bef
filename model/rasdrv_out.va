// rasdrv output stage
`include "disciplines.vams"

module rasdrv_out(din, out, vtt);
    inout din, out, vtt;
    electrical din, out, vtt;
    electrical switched, replica;

    // Calibrated operating point
    parameter real vdd = 1.8 from (0:inf);
    parameter real itail = 12m from (0:inf);
    parameter real vrep = 0.64 from (0:inf);
    parameter real vzero = 0 from [-0.5:0.5];

    // Bandwidths and port
    parameter real tau_switch = 40p from (0:inf);
    parameter real tau_replica = 60p from (0:inf);
    parameter real rout = 50 from (0:inf);
    parameter real gain = 1 from (0:1];
    parameter real cout = 1p from [0:inf);
    parameter real vslope = 0.05 from (0:inf);

    real data;

    analog begin
        // Slice the data input at half the supply
        data = 0.5*(1 + tanh((V(din) - vdd/2)/vslope));

        // Switch chain, one pole on a unit conductance
        I(switched) <+ V(switched) - data;
        I(switched) <+ tau_switch*ddt(V(switched));

        // Replica node, a second pole behind the switch chain
        I(replica) <+ V(replica) - V(switched);
        I(replica) <+ tau_replica*ddt(V(replica));

        // Tail current into the on switch
        I(out) <+ itail*V(switched);

        // Follower, the replica level behind its output resistance
        // Its p-well holds the data average, so its gain sits below one.
        I(out, vtt) <+ (V(out, vtt) - vzero + gain*vrep*V(replica))/rout;

        // Pad and drain capacitance
        I(out) <+ cout*ddt(V(out));
    end
endmodule
