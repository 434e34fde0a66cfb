// Reads of the model, in the sequence of the model bench's transistor read.

`timescale 1ns / 1ps

module read_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    wire  [15:0] dout;

    int          row_a;
    int          row_b;
    logic [15:0] word_a;
    logic [15:0] word_b;
    realtime     clock_edge;
    realtime     last_change;
    real         read_a_ns;
    real         read_b_ns;
    real         split_a_mv;
    real         split_b_mv;
    real         energy_before;
    real         write_energy_pj;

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

    task automatic timed_read(input logic [3:0] row, input logic [15:0] expected, output real access_ns,
                              output real split);
        last_change = -1.0;
        cycle(1'b1, 1'b1, 1'b0, row, 16'h0000);
        #9;
        if (dout !== expected)
            $fatal(1, "read_bench: row %0d read %h, %h expected", row, dout, expected);
        if (last_change < clock_edge)
            $fatal(1, "read_bench: dout did not move in the read of row %0d", row);
        access_ns = last_change - clock_edge;
        split = dut.array.sense_split_mv;
        #1;
    endtask

    initial begin
        if (!$value$plusargs("row_a=%d", row_a) || !$value$plusargs("row_b=%d", row_b)
                || !$value$plusargs("word_a=%h", word_a) || !$value$plusargs("word_b=%h", word_b))
            $fatal(1, "read_bench: +row_a, +row_b, +word_a and +word_b are required");
        if (row_a == row_b || row_a < 0 || row_a > 15 || row_b < 0 || row_b > 15)
            $fatal(1, "read_bench: rows %0d and %0d", row_a, row_b);
        if (word_a === word_b || $isunknown(word_a) || $isunknown(word_b))
            $fatal(1, "read_bench: the second read must change dout (%h, %h)", word_a, word_b);

        // reset, the two writes, then the two reads
        clk = 1'b1;
        cycle(1'b0, 1'b0, 1'b0, 4'd0, 16'h0000);
        energy_before = dut.array.energy_pj;
        cycle(1'b1, 1'b1, 1'b1, row_a[3:0], word_a);
        cycle(1'b1, 1'b1, 1'b1, row_b[3:0], word_b);
        #9;
        write_energy_pj = (dut.array.energy_pj - energy_before) / 2.0;
        #1;

        energy_before = dut.array.energy_pj;
        timed_read(row_a[3:0], word_a, read_a_ns, split_a_mv);
        timed_read(row_b[3:0], word_b, read_b_ns, split_b_mv);

        $display("read_a_ns = %.4f", read_a_ns);
        $display("read_b_ns = %.4f", read_b_ns);
        $display("read_ns = %.4f", read_a_ns > read_b_ns ? read_a_ns : read_b_ns);
        $display("split_a_mv = %.3f", split_a_mv);
        $display("split_b_mv = %.3f", split_b_mv);
        $display("read_energy_pj = %.4f", (dut.array.energy_pj - energy_before) / 2.0);
        $display("write_energy_pj = %.4f", write_energy_pj);
        $finish;
    end

endmodule
