// Behavioural vernier TDC

`timescale 1ps / 1fs

module eurilo_tdc_behav (
    input  logic        up,
    input  logic        dn,
    input  real         step,
    input  real         done_delay,
    output logic [15:0] q,
    output logic        sign,
    output logic        done
);

    logic up_last;
    logic dn_last;
    real  up_time;
    real  dn_time;
    real  interval;
    int   count;

    initial begin
        q = '0;
        sign = 1'b0;
        done = 1'b0;
        up_last = 1'b0;
        dn_last = 1'b0;
        up_time = 0.0;
        dn_time = 0.0;
    end

    // Time both edges. done follows the earlier edge by done_delay, and the
    // code reads saturated on the earlier side unless the later edge comes
    // in time, whose code then lands 1 ps after the saturated one. A
    // positive interval means the reference led, so sign is 1.
    always @(up or dn) begin
        if (up && !up_last)
            up_time = $realtime;
        if (dn && !dn_last)
            dn_time = $realtime;

        if ((up || dn) && !up_last && !dn_last) begin
            q    <= #(done_delay - 21.0) 16'hFFFF;
            sign <= #(done_delay - 21.0) up;
            done <= #(done_delay) 1'b1;
            done <= #(done_delay + 2000.0) 1'b0;
        end

        if (up && dn && !(up_last && dn_last)) begin
            interval = dn_time - up_time;
            count = int'($floor((interval < 0.0 ? -interval : interval) / step));
            if (count > 16)
                count = 16;

            if ((interval < 0.0 ? -interval : interval) < done_delay - 20.0) begin
                q    <= #(done_delay - 20.0 - (interval < 0.0 ? -interval : interval)) 16'((32'd1 << count) - 32'd1);
                sign <= #(done_delay - 20.0 - (interval < 0.0 ? -interval : interval)) (interval > 0.0);
            end
        end

        up_last = up;
        dn_last = dn;
    end

endmodule
