// Interface registers and clock gate of the sram16x16 macro.
// Address, data and write enable are loaded on every rising edge of clk while ce is high, and a
// synchronous reset, which takes priority over ce, clears them. The kit's latch clock gate passes
// one clk pulse to clk_g for each cycle with ce and rst_n high, and clk_g starts one self-timed access.
// clear holds the timing generator idle once rst_n has been low for a full clock.

`timescale 1ns / 1ps

module sram16x16_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        clk_g,
    output logic        we_q,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        clear
);

    logic rst_q;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            we_q   <= 1'b0;
            addr_q <= 4'd0;
            din_q  <= 16'd0;
        end else if (ce) begin
            we_q   <= we;
            addr_q <= addr;
            din_q  <= din;
        end
    end

    // reset copy
    always_ff @(posedge clk) rst_q <= rst_n;

    assign clear = !rst_n && !rst_q;

    // clock gate
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk),
        .GATE (ce && rst_n),
        .GCLK (clk_g)
    );

endmodule
