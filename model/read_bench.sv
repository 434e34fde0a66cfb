// Read access of the model, timed as the model bench times the transistor read.

`timescale 1ns / 1ps

module read_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    wire  [15:0] dout;

    realtime clock_edge;
    realtime last_change;
    real     read_1_ns;
    real     read_0_ns;
    real     energy_before;
    real     write_energy_pj;

    sram16x16 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ce    (ce),
        .we    (we),
        .addr  (addr),
        .din   (din),
        .dout  (dout)
    );

    always @(dout) last_change = $realtime;

    // inputs move at the falling edge ahead of the rising edge that takes them
    task automatic cycle(input logic rst_value, input logic ce_value, input logic we_value,
                         input logic [3:0] addr_value, input logic [15:0] din_value);
        #5;
        clk = 1'b0;
        rst_n = rst_value;
        ce = ce_value;
        we = we_value;
        addr = addr_value;
        din = din_value;
        #5;
        clk = 1'b1;
        clock_edge = $realtime;
    endtask

    task automatic timed_read(input logic [3:0] row, input logic [15:0] expected, output real access_ns);
        last_change = -1.0;
        cycle(1'b1, 1'b1, 1'b0, row, 16'h0000);
        #9;
        if (dout !== expected)
            $fatal(1, "read_bench: row %0d read %h, %h expected", row, dout, expected);
        if (last_change < clock_edge)
            $fatal(1, "read_bench: dout did not move in the read of row %0d", row);
        access_ns = last_change - clock_edge;
        #1;
    endtask

    initial begin
        // reset, then the two rows
        clk = 1'b1;
        cycle(1'b0, 1'b0, 1'b0, 4'd0, 16'h0000);
        energy_before = dut.array.energy_pj;
        cycle(1'b1, 1'b1, 1'b1, 4'd5, 16'hffff);
        cycle(1'b1, 1'b1, 1'b1, 4'd10, 16'h0000);
        #9;
        write_energy_pj = (dut.array.energy_pj - energy_before) / 2.0;
        #1;
        cycle(1'b1, 1'b1, 1'b0, 4'd10, 16'h0000);
        #9;
        if (dout !== 16'h0000) $fatal(1, "read_bench: first read of row 10 gave %h", dout);
        #1;

        energy_before = dut.array.energy_pj;
        timed_read(4'd5, 16'hffff, read_1_ns);
        timed_read(4'd10, 16'h0000, read_0_ns);

        $display("read_1_ns = %.4f", read_1_ns);
        $display("read_0_ns = %.4f", read_0_ns);
        $display("read_ns = %.4f", read_1_ns > read_0_ns ? read_1_ns : read_0_ns);
        $display("read_energy_pj = %.4f", (dut.array.energy_pj - energy_before) / 2.0);
        $display("write_energy_pj = %.4f", write_energy_pj);
        $finish;
    end

endmodule
