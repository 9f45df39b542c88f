// Register block

module eurilo_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    input  logic [15:0] status,
    input  logic [4:0]  coarse,
    input  logic [7:0]  fine,
    input  logic [15:0] gain,
    input  logic [11:0] alpha_used,
    input  logic [11:0] beta_used,
    input  logic        commit_pending,
    input  logic [3:0]  monitor_status,
    input  logic [15:0] monitor_count,
    input  logic [15:0] tdc_mean,
    input  logic [15:0] tdc_rms,
    output logic        enable,
    output logic        restart,
    output logic        calibration_enable,
    output logic        track_enable,
    output logic        dither_enable,
    output logic [4:0]  nint,
    output logic [15:0] nfrac,
    output logic [15:0] reset_word,
    output logic [11:0] alpha,
    output logic [11:0] beta,
    output logic [6:0]  dither_amplitude,
    output logic [15:0] calibration_step,
    output logic [15:0] fine_gain,
    output logic [15:0] power_wait,
    output logic [7:0]  settle_wait,
    output logic [10:0] lock_scale,
    output logic        commit,
    output logic        monitor_start
);

    // Addresses
    localparam logic [4:0] CTRL       = 5'h00;
    localparam logic [4:0] NINT       = 5'h01;
    localparam logic [4:0] NFRAC      = 5'h02;
    localparam logic [4:0] COMMIT     = 5'h03;
    localparam logic [4:0] DTCGAIN    = 5'h04;
    localparam logic [4:0] ALPHA      = 5'h05;
    localparam logic [4:0] BETA       = 5'h06;
    localparam logic [4:0] DITHER     = 5'h07;
    localparam logic [4:0] CALSTEP    = 5'h08;
    localparam logic [4:0] FINEGAIN   = 5'h09;
    localparam logic [4:0] PUWAIT     = 5'h0A;
    localparam logic [4:0] SETTLE     = 5'h0B;
    localparam logic [4:0] STATUS     = 5'h0C;
    localparam logic [4:0] COARSE     = 5'h0D;
    localparam logic [4:0] FINE       = 5'h0E;
    localparam logic [4:0] GAIN       = 5'h0F;
    localparam logic [4:0] ALPHAUSED  = 5'h10;
    localparam logic [4:0] BETAUSED   = 5'h11;
    localparam logic [4:0] LOCKSCALE  = 5'h12;
    localparam logic [4:0] MONCTRL    = 5'h13;
    localparam logic [4:0] MONCOUNT   = 5'h14;
    localparam logic [4:0] TDCMEAN    = 5'h15;
    localparam logic [4:0] TDCRMS     = 5'h16;

    // Factor on alpha and beta in lock, Q1.10: the inverse of the TDC gain
    // near zero against its nominal 1/step, as the model measures it in lock
    // at the typical corner (model/lock_gain.py prints the word; the record
    // of its run is model/lock_gain.txt)
    localparam logic [10:0] LOCK_SCALE_RESET = 11'd343;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable             <= 1'b0;
            restart            <= 1'b0;
            calibration_enable <= 1'b1;
            track_enable       <= 1'b1;
            dither_enable      <= 1'b1;
            nint               <= 5'd29;
            nfrac              <= 16'h8000;
            reset_word         <= 16'h3E00;
            alpha              <= 12'd443;
            beta               <= 12'd179;
            dither_amplitude   <= 7'd24;
            calibration_step   <= 16'h0100;
            fine_gain          <= 16'd5884;
            power_wait         <= 16'd20;
            settle_wait        <= 8'd5;
            lock_scale         <= LOCK_SCALE_RESET;
            commit             <= 1'b0;
            monitor_start      <= 1'b0;
        end else begin
            restart       <= 1'b0;
            commit        <= 1'b0;
            monitor_start <= 1'b0;
            if (write) begin
                case (address)
                    CTRL: begin
                        enable             <= write_data[0];
                        restart            <= write_data[1];
                        calibration_enable <= write_data[2];
                        track_enable       <= write_data[3];
                        dither_enable      <= write_data[4];
                    end
                    NINT:     nint             <= write_data[4:0];
                    NFRAC:    nfrac            <= write_data;
                    COMMIT:   commit           <= write_data[0];
                    DTCGAIN:  reset_word       <= write_data;
                    ALPHA:    alpha            <= write_data[11:0];
                    BETA:     beta             <= write_data[11:0];
                    DITHER:   dither_amplitude <= write_data[6:0];
                    CALSTEP:  calibration_step <= write_data;
                    FINEGAIN: fine_gain        <= write_data;
                    PUWAIT:   power_wait       <= write_data;
                    SETTLE:   settle_wait      <= write_data[7:0];
                    LOCKSCALE: lock_scale      <= write_data[10:0];
                    MONCTRL:   monitor_start   <= write_data[0];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (address)
            CTRL:      read_data = {11'd0, dither_enable, track_enable, calibration_enable, 1'b0, enable};
            NINT:      read_data = {11'd0, nint};
            NFRAC:     read_data = nfrac;
            COMMIT:    read_data = {15'd0, commit_pending};
            DTCGAIN:   read_data = reset_word;
            ALPHA:     read_data = {4'd0, alpha};
            BETA:      read_data = {4'd0, beta};
            DITHER:    read_data = {9'd0, dither_amplitude};
            CALSTEP:   read_data = calibration_step;
            FINEGAIN:  read_data = fine_gain;
            PUWAIT:    read_data = power_wait;
            SETTLE:    read_data = {8'd0, settle_wait};
            STATUS:    read_data = status;
            COARSE:    read_data = {11'd0, coarse};
            FINE:      read_data = {8'd0, fine};
            GAIN:      read_data = gain;
            ALPHAUSED: read_data = {4'd0, alpha_used};
            BETAUSED:  read_data = {4'd0, beta_used};
            LOCKSCALE: read_data = {5'd0, lock_scale};
            MONCTRL:   read_data = {12'd0, monitor_status};
            MONCOUNT:  read_data = monitor_count;
            TDCMEAN:   read_data = tdc_mean;
            TDCRMS:    read_data = tdc_rms;
            default:   read_data = '0;
        endcase
    end

endmodule
