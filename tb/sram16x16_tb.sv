// Self-checking testbench of the sram16x16 model with its interface logic.

`timescale 1ns / 1ps

module sram16x16_tb;

    localparam real PERIOD = 10.0;
    localparam int  WORDS  = 16;
    localparam int  RANDOM_CYCLES = 400;

    typedef enum int {MARCH, AFTER_WRITE, RANDOM, CE_LOW, RESET, KINDS} kind_t;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        ce;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;
    wire  [15:0] dout;

    sram16x16 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ce    (ce),
        .we    (we),
        .addr  (addr),
        .din   (din),
        .dout  (dout)
    );

    always #(PERIOD / 2) clk = !clk;

    // scoreboard
    logic [15:0] memory [WORDS];
    logic [15:0] expected;
    logic        expected_known = 1'b0;
    logic        read_cycle = 1'b0;
    kind_t       kind = MARCH;
    kind_t       checked = MARCH;
    int          failures [KINDS];
    int          moved = 0;
    int          accesses = 0;
    int          model_accesses;
    int          extra;
    int          seed = 20261;
    real         sample_ns;

    // an unknown bit fails even where the expected word is unknown
    function automatic int wrong_bits(input logic [15:0] value, input logic [15:0] want);
        int count = 0;
        for (int b = 0; b < 16; b++)
            if ((value[b] !== 1'b0 && value[b] !== 1'b1) || value[b] !== want[b])
                count++;
        return count;
    endfunction

    // What the macro must do at each edge, taken from the inputs it registers there. A read
    // updates the expected output, a write the array, and reset or ce low leave both alone.
    always @(posedge clk) begin
        read_cycle <= 1'b0;
        if (rst_n === 1'b1 && ce === 1'b1) begin
            accesses++;
            if (we === 1'b1) begin
                memory[addr] <= din;
            end else begin
                expected       <= memory[addr];
                expected_known <= 1'b1;
                read_cycle     <= 1'b1;
            end
        end
    end

    // Output checks, once at the read time and once at the end of the cycle, when it must not
    // have moved since.
    always @(posedge clk) begin
        checked = kind;
        #(sample_ns);
        if (expected_known)
            failures[checked] += wrong_bits(dout, expected);
        #(PERIOD - 0.1 - sample_ns);
        if (expected_known)
            failures[checked] += wrong_bits(dout, expected);
    end

    // dout may only change in a read cycle
    always @(dout)
        if (expected_known && !read_cycle) begin
            moved++;
            failures[checked]++;
        end

    // one cycle, inputs applied at the falling edge
    task automatic cycle(input logic reset, input logic enable, input logic write,
                         input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        rst_n = !reset;
        ce    = enable;
        we    = write;
        addr  = address;
        din   = data;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        cycle(1'b0, 1'b1, 1'b1, address, data);
    endtask

    task automatic read(input logic [3:0] address);
        cycle(1'b0, 1'b1, 1'b0, address, $random(seed));
    endtask

    task automatic idle();
        cycle(1'b0, 1'b0, $random(seed), $random(seed), $random(seed));
    endtask

    // Word-oriented March C- on one background; the inverse background is the march's 1.
    task automatic march(input logic [15:0] even, input logic [15:0] odd);
        logic [15:0] zero [WORDS];
        for (int a = 0; a < WORDS; a++)
            zero[a] = a[0] ? odd : even;

        for (int a = 0; a < WORDS; a++) write(a, zero[a]);
        for (int a = 0; a < WORDS; a++) begin read(a); write(a, ~zero[a]); end
        for (int a = 0; a < WORDS; a++) begin read(a); write(a, zero[a]); end
        for (int a = WORDS - 1; a >= 0; a--) begin read(a); write(a, ~zero[a]); end
        for (int a = WORDS - 1; a >= 0; a--) begin read(a); write(a, zero[a]); end
        for (int a = 0; a < WORDS; a++) read(a);
    endtask

    task automatic read_all();
        for (int a = 0; a < WORDS; a++) read(a);
    endtask

    // check that the sample, with 0.1 ns left for the end check, fits in the cycle
    initial begin
        if (!$value$plusargs("sample_ns=%f", sample_ns))
            $fatal(1, "no +sample_ns given");
        if (sample_ns <= 0.0 || sample_ns >= PERIOD - 0.2)
            $fatal(1, "sample time %0.3f ns does not fit in the %0.1f ns cycle", sample_ns, PERIOD);
    end

    initial begin
        logic [3:0] address;
        int         choice;

        foreach (failures[k]) failures[k] = 0;

        // reset from power-up with ce low
        rst_n = 1'b0;
        ce    = 1'b0;
        we    = 1'b0;
        addr  = 4'd0;
        din   = 16'd0;
        kind  = RESET;
        repeat (3) cycle(1'b1, 1'b0, 1'b0, 4'd0, 16'd0);

        kind = MARCH;
        march(16'h0000, 16'h0000);
        march(16'h5555, 16'haaaa);

        // read after write to the same word, and a write between write and read
        kind = AFTER_WRITE;
        for (int n = 0; n < 16; n++) begin
            address = $random(seed);
            write(address, $random(seed));
            read(address);
            write(address, $random(seed));
            write(address + 4'd1, $random(seed));
            read(address);
            read(address + 4'd1);
        end

        kind = RANDOM;
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            choice = $unsigned($random(seed)) % 8;
            if (choice < 3)
                write($random(seed), $random(seed));
            else if (choice < 7)
                read($random(seed));
            else
                idle();
        end

        // ce low with write, address and data toggling, then every word read back
        kind = CE_LOW;
        read(4'd3);
        for (int n = 0; n < 32; n++)
            cycle(1'b0, 1'b0, 1'b1, $random(seed), $random(seed));
        read_all();

        // Reset asserted 2 ns into a write and into a read. The access under way completes,
        // because clear rises only after rst_n has been low across the next edge.
        kind = RESET;
        write(4'd9, 16'h1234);
        @(posedge clk) #2 rst_n = 1'b0;
        for (int n = 0; n < 3; n++)
            cycle(1'b1, 1'b1, $random(seed), $random(seed), $random(seed));
        read(4'd9);
        read(4'd6);
        @(posedge clk) #2 rst_n = 1'b0;
        for (int n = 0; n < 3; n++)
            cycle(1'b1, 1'b1, 1'b1, $random(seed), $random(seed));
        idle();
        read_all();
        write(4'd9, 16'hedcb);
        read(4'd9);

        // last cycle checked in full
        idle();
        @(negedge clk);

        $display("march C-, two backgrounds: %0d failing bits", failures[MARCH]);
        $display("read after write: %0d failing bits", failures[AFTER_WRITE]);
        $display("random, %0d cycles: %0d failing bits", RANDOM_CYCLES, failures[RANDOM]);
        $display("ce low: %0d failing bits", failures[CE_LOW]);
        $display("reset: %0d failing bits", failures[RESET]);
        $display("dout moved outside a read: %0d times", moved);

        // Accesses the model counted against the edges with ce and rst_n high. This catches an
        // access repeated in a ce-low cycle, which leaves the array and dout as they were.
        model_accesses = dut.array.reads + dut.array.writes;
        extra = model_accesses > accesses ? model_accesses - accesses : accesses - model_accesses;
        $display("accesses: %0d in the model, %0d expected", model_accesses, accesses);
        $display("logic.failures = %0d",
                 failures[MARCH] + failures[AFTER_WRITE] + failures[RANDOM] + failures[CE_LOW] + failures[RESET] + extra);
        $finish;
    end

endmodule
