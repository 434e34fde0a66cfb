// Reset test of the interface logic in Icarus: no output bit may stay unknown after reset.

`timescale 1ns / 1ps

module reset_tb;

    localparam int PERIOD = 10;
    localparam int CASES  = 4;
    localparam int HOLD   = 4;

    // Each case has its own copy of the logic, so every copy starts with all registers unknown.
    logic                   clk = 1'b0;
    logic [CASES-1:0]       rst_n;
    logic [CASES-1:0]       ce;
    logic [CASES-1:0]       we;
    logic [CASES-1:0][3:0]  addr;
    logic [CASES-1:0][15:0] din;
    wire  [CASES-1:0]       clk_g;
    wire  [CASES-1:0]       we_q;
    wire  [CASES-1:0][3:0]  addr_q;
    wire  [CASES-1:0][15:0] din_q;
    wire  [CASES-1:0]       clear;

    always #(PERIOD / 2) clk = !clk;

    for (genvar i = 0; i < CASES; i++) begin : copy
        sram16x16_ctrl ctrl (
            .clk    (clk),
            .rst_n  (rst_n[i]),
            .ce     (ce[i]),
            .we     (we[i]),
            .addr   (addr[i]),
            .din    (din[i]),
            .clk_g  (clk_g[i]),
            .we_q   (we_q[i]),
            .addr_q (addr_q[i]),
            .din_q  (din_q[i]),
            .clear  (clear[i])
        );
    end

    int unknown [CASES];
    int total = 0;
    string name [CASES] = '{"ce_low", "ce_high", "ce_unknown", "mid_access"};

    function automatic int unknown_bits(input logic [22:0] bits);
        int count = 0;
        for (int b = 0; b < 23; b++)
            if (bits[b] !== 1'b0 && bits[b] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check(input int i);
        unknown[i] += unknown_bits({clk_g[i], we_q[i], addr_q[i], din_q[i], clear[i]});
    endtask

    // reset held with the data inputs unknown
    task automatic held_reset(input int i, input logic enable);
        rst_n[i] = 1'b0;
        ce[i]    = enable;
        we[i]    = 1'bx;
        addr[i]  = 4'bx;
        din[i]   = 16'bx;
        repeat (HOLD) @(posedge clk);
    endtask

    // Outputs are checked twice in the last cycle of reset (clk high, then low) and twice after
    // release with ce low, so a value that only settles on the falling edge is seen too.
    task automatic release_and_check(input int i);
        #1 check(i);
        @(negedge clk);
        #1 check(i);
        rst_n[i] = 1'b1;
        ce[i]    = 1'b0;
        @(posedge clk);
        #1 check(i);
        @(negedge clk);
        #1 check(i);
    endtask

    initial begin
        rst_n = '0;
        ce    = 'x;
        we    = 'x;
        addr  = 'x;
        din   = 'x;
        foreach (unknown[i]) unknown[i] = 0;

        fork
            begin
                held_reset(0, 1'b0);
                release_and_check(0);
            end
            begin
                held_reset(1, 1'b1);
                release_and_check(1);
            end
            begin
                held_reset(2, 1'bx);
                release_and_check(2);
            end
            begin
                // a write under way when rst_n falls, 2 ns after its edge
                rst_n[3] = 1'b1;
                ce[3]    = 1'b1;
                we[3]    = 1'b1;
                addr[3]  = 4'd5;
                din[3]   = 16'ha5a5;
                @(posedge clk);
                #2;
                held_reset(3, 1'b1);
                release_and_check(3);
            end
        join

        foreach (unknown[i]) begin
            $display("reset case %s: %0d unknown bits", name[i], unknown[i]);
            total += unknown[i];
        end
        $display("logic.unknown_outputs = %0d", total);
        $finish;
    end

endmodule
