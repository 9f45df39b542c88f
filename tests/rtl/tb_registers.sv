// Register block testbench

`timescale 1ns / 1ps

module tb_registers;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        write = 1'b0;
    logic [4:0]  address = '0;
    logic [15:0] write_data = '0;
    logic [15:0] read_data;
    logic        enable;
    logic        restart;
    logic        calibration_enable;
    logic        track_enable;
    logic        dither_enable;
    logic [4:0]  nint;
    logic [15:0] nfrac;
    logic [15:0] reset_word;
    logic [11:0] alpha;
    logic [11:0] beta;
    logic [6:0]  dither_amplitude;
    logic [15:0] calibration_step;
    logic [15:0] fine_gain;
    logic [15:0] power_wait;
    logic [7:0]  settle_wait;
    logic [10:0] lock_scale;
    logic        commit;
    logic        monitor_start;

    eurilo_registers dut (
        .clk                (clk),
        .rst_n              (rst_n),
        .write              (write),
        .address            (address),
        .write_data         (write_data),
        .read_data          (read_data),
        .status             (16'hA5C3),
        .coarse             (5'd19),
        .fine               (8'd201),
        .gain               (16'h3D80),
        .alpha_used         (12'd600),
        .beta_used          (12'd250),
        .commit_pending     (1'b1),
        .monitor_status     (4'hB),
        .monitor_count      (16'h0E6A),
        .tdc_mean           (16'hFF9C),
        .tdc_rms            (16'h0321),
        .enable             (enable),
        .restart            (restart),
        .calibration_enable (calibration_enable),
        .track_enable       (track_enable),
        .dither_enable      (dither_enable),
        .nint               (nint),
        .nfrac              (nfrac),
        .reset_word         (reset_word),
        .alpha              (alpha),
        .beta               (beta),
        .dither_amplitude   (dither_amplitude),
        .calibration_step   (calibration_step),
        .fine_gain          (fine_gain),
        .power_wait         (power_wait),
        .settle_wait        (settle_wait),
        .lock_scale         (lock_scale),
        .commit             (commit),
        .monitor_start      (monitor_start)
    );

    `include "check.svh"

    always #5 clk = ~clk;

    // Reset values and read-back values of the register table
    logic [15:0] reset_table [32];

    task automatic write_register(input int where, input logic [15:0] data);
        @(negedge clk);
        address = 5'(where);
        write_data = data;
        write = 1'b1;
        @(negedge clk);
        write = 1'b0;
    endtask

    logic [15:0] readout [32];

    // Read every address through the combinational read port
    task automatic read_all();
        for (int where = 0; where < 32; where++) begin
            address = 5'(where);
            #0.1;
            readout[where] = read_data;
        end
    endtask

    initial begin
        int wrong;
        int pulses;

        foreach (reset_table[index])
            reset_table[index] = '0;
        reset_table[5'h00] = 16'h001C;
        reset_table[5'h01] = 16'd29;
        reset_table[5'h02] = 16'h8000;
        reset_table[5'h03] = 16'h0001;
        reset_table[5'h04] = 16'h3E00;
        reset_table[5'h05] = 16'd443;
        reset_table[5'h06] = 16'd179;
        reset_table[5'h07] = 16'd24;
        reset_table[5'h08] = 16'h0100;
        reset_table[5'h09] = 16'd5884;
        reset_table[5'h0A] = 16'd20;
        reset_table[5'h0B] = 16'd5;
        reset_table[5'h0C] = 16'hA5C3;
        reset_table[5'h0D] = 16'd19;
        reset_table[5'h0E] = 16'd201;
        reset_table[5'h0F] = 16'h3D80;
        reset_table[5'h10] = 16'd600;
        reset_table[5'h11] = 16'd250;
        reset_table[5'h12] = 16'd343;
        reset_table[5'h13] = 16'h000B;
        reset_table[5'h14] = 16'h0E6A;
        reset_table[5'h15] = 16'hFF9C;
        reset_table[5'h16] = 16'h0321;

        rst_n = 1'b0;
        #12 rst_n = 1'b1;

        read_all();
        wrong = 0;
        for (int where = 0; where < 32; where++)
            if (readout[where] !== reset_table[where]) begin
                wrong++;
                $display("INFO address %0h reads %h, expected %h", where, readout[where], reset_table[where]);
            end
        check("reset_values", wrong == 0, $sformatf("%0d addresses wrong", wrong));
        check("reset_outputs", !enable && calibration_enable && track_enable && dither_enable && nint == 5'd29
              && nfrac == 16'h8000 && reset_word == 16'h3E00 && alpha == 12'd443 && beta == 12'd179
              && dither_amplitude == 7'd24 && calibration_step == 16'h0100 && fine_gain == 16'd5884
              && power_wait == 16'd20 && settle_wait == 8'd5 && lock_scale == 11'd343 && !commit && !restart && !monitor_start, "an output differs from its reset value");

        // Writable fields keep only their width
        write_register(5'h01, 16'hFFFF);
        write_register(5'h02, 16'h1234);
        write_register(5'h04, 16'h4567);
        write_register(5'h05, 16'hFFFF);
        write_register(5'h06, 16'hF0F0);
        write_register(5'h07, 16'hFFFF);
        write_register(5'h08, 16'h0080);
        write_register(5'h09, 16'd6000);
        write_register(5'h0A, 16'd30);
        write_register(5'h0B, 16'h01FF);
        write_register(5'h12, 16'hFFFF);
        read_all();
        check("field_widths",
              readout[5'h01] == 16'h001F && readout[5'h02] == 16'h1234 && readout[5'h04] == 16'h4567
              && readout[5'h05] == 16'h0FFF && readout[5'h06] == 16'h00F0 && readout[5'h07] == 16'h007F
              && readout[5'h08] == 16'h0080 && readout[5'h09] == 16'd6000 && readout[5'h0A] == 16'd30
              && readout[5'h0B] == 16'h00FF && readout[5'h12] == 16'h07FF,
              "a field read back wider or narrower than written");

        // Read-only and reserved addresses ignore writes
        reset_table[5'h12] = 16'h07FF;
        for (int where = 12; where < 32; where++)
            if (where != 5'h12)
                write_register(where, 16'h5A5A);
        read_all();
        wrong = 0;
        for (int where = 12; where < 32; where++)
            if (readout[where] !== reset_table[where])
                wrong++;
        check("read_only_ignored", wrong == 0, $sformatf("%0d read-only or reserved addresses changed", wrong));

        // CTRL: enables stored, RESTART a one-cycle pulse that reads 0
        pulses = 0;
        fork
            repeat (6) begin
                @(posedge clk);
                #0.1;
                if (restart)
                    pulses++;
            end
        join_none
        write_register(5'h00, 16'h0003);
        #40;
        read_all();
        check("restart_pulse", pulses == 1 && enable && !calibration_enable && !track_enable && !dither_enable
              && readout[5'h00] == 16'h0001,
              $sformatf("%0d restart pulses, CTRL reads %h", pulses, readout[5'h00]));

        // COMMIT: one pulse per write of bit 0
        pulses = 0;
        fork
            repeat (6) begin
                @(posedge clk);
                #0.1;
                if (commit)
                    pulses++;
            end
        join_none
        write_register(5'h03, 16'h0001);
        write_register(5'h03, 16'h0000);
        #40;
        check("commit_pulse", pulses == 1, $sformatf("%0d commit pulses", pulses));

        // MONCTRL: one start pulse per write of bit 0
        pulses = 0;
        fork
            repeat (6) begin
                @(posedge clk);
                #0.1;
                if (monitor_start)
                    pulses++;
            end
        join_none
        write_register(5'h13, 16'h0001);
        write_register(5'h13, 16'h0000);
        #40;
        read_all();
        check("monitor_start_pulse", pulses == 1 && readout[5'h13] == 16'h000B,
              $sformatf("%0d start pulses, MONCTRL reads %h", pulses, readout[5'h13]));

        // Reset returns every field
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        read_all();
        check("reset_again", readout[5'h02] == 16'h8000 && readout[5'h00] == 16'h001C && !enable,
              "fields did not return to reset");

        $display("SUMMARY passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end

endmodule
