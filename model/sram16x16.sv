// Timed real-number model of the sram16x16 macro.
// The interface logic is the real RTL (rtl/sram16x16_ctrl.sv with the kit's clock gate); the
// timing, the bit lines, the sense amplifiers and the cells are modelled by sram16x16_array from
// parameters measured per corner. Simulate with +params=FILE, a file of "name value" lines that
// benches/model.tcl writes; model/params/ holds the typical one.

`timescale 1ns / 1ps

module sram16x16 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);

    logic        clk_g;
    logic        we_q;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic        clear;

    sram16x16_ctrl ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .ce     (ce),
        .we     (we),
        .addr   (addr),
        .din    (din),
        .clk_g  (clk_g),
        .we_q   (we_q),
        .addr_q (addr_q),
        .din_q  (din_q),
        .clear  (clear)
    );

    sram16x16_array array (
        .clk_g  (clk_g),
        .we_q   (we_q),
        .addr_q (addr_q),
        .din_q  (din_q),
        .clear  (clear),
        .dout   (dout)
    );

endmodule

// Real-valued part: register and clock-gate delays, timing generator taps, word line, bit lines,
// sense amplifiers, cells and energy. Inputs are the zero-delay outputs of the RTL.
module sram16x16_array (
    input  logic        clk_g,
    input  logic        we_q,
    input  logic [3:0]  addr_q,
    input  logic [15:0] din_q,
    input  logic        clear,
    output logic [15:0] dout
);

    // parameters, from the file
    real vdd_v;
    real gate_ns;
    real clk_to_q_ns;
    real wl_en_ns;
    real decoder_ns;
    real sae_ns;
    real wl_off_read_ns;
    real wl_off_write_ns;
    real c_bl_ff;
    real i_read_ua;
    real offset_mv;
    real sense_tau_ns;
    real sense_rise_t0_ns;
    real sense_fall_t0_ns;
    real flip_ns;
    real logic_read_pj;
    real column_read_pj;
    real logic_write_pj;
    real column_write_pj;

    // state
    logic [15:0] cells [16];
    real         bl_v [16];
    real         blb_v [16];
    real         split_mv [16];
    real         sense_split_mv = 0.0;
    real         energy_pj = 0.0;
    int          reads = 0;
    int          writes = 0;

    // timing of the access in flight
    logic        clk_g_d = 1'b0;
    logic        we_d;
    logic [3:0]  addr_d;
    logic [15:0] din_d;
    logic        wl_open = 1'b0;
    logic [3:0]  row;
    logic        writing;
    logic        flipped;
    realtime     start = -1.0;
    realtime     wl_rise = -1.0;
    realtime     sae_rise;

    initial begin
        dout = 'x;
        for (int r = 0; r < 16; r++) cells[r] = 'x;
        for (int c = 0; c < 16; c++) begin
            bl_v[c] = 0.0;
            blb_v[c] = 0.0;
            split_mv[c] = 0.0;
        end
        read_parameters();
        for (int c = 0; c < 16; c++) begin
            bl_v[c] = vdd_v;
            blb_v[c] = vdd_v;
        end
    end

    // registers and clock gate
    always @(clk_g) clk_g_d <= #(gate_ns) clk_g;
    always @(we_q) we_d <= #(clk_to_q_ns) we_q;
    always @(addr_q) addr_d <= #(clk_to_q_ns) addr_q;
    always @(din_q) din_d <= #(clk_to_q_ns) din_q;

    // one access per rising clk_g; the timing generator holds still while clear is high
    always @(posedge clk_g_d) begin
        if (!clear) begin
            start = $realtime;
            fork
                open_word_line();
                sense();
                close_word_line();
            join_none
        end
    end

    // A write flips the cell the flip time after the word line opens, if it is still open then.
    task automatic open_word_line();
        #(wl_en_ns + decoder_ns);
        row = addr_d;
        writing = we_d;
        flipped = 1'b0;
        wl_rise = $realtime;
        wl_open = 1'b1;
        if (writing) begin
            writes++;
            energy_pj += logic_write_pj + 16.0 * column_write_pj;
            #(flip_ns);
            if (wl_open) begin
                cells[row] = din_d;
                flipped = 1'b1;
            end
        end else begin
            reads++;
            energy_pj += logic_read_pj + 16.0 * column_read_pj;
        end
    endtask

    // Bit-line drop from the word line's rise: dV = I_read / C_bl * t, at most vdd.
    function automatic real bit_line_drop(realtime from, realtime to);
        real drop;
        drop = (i_read_ua * 1.0e-6) / (c_bl_ff * 1.0e-15) * ((to - from) * 1.0e-9);
        if (drop < 0.0) drop = 0.0;
        if (drop > vdd_v) drop = vdd_v;
        return drop;
    endfunction

    // StrongARM regeneration from the input v_in = split - offset to the full swing:
    // t_sense = t0 + tau * ln(vdd / |v_in|), with t0 for the direction that dout takes.
    // An input under 1 uV is taken as 1 uV, so a balanced input gives a long but finite delay.
    function automatic real sense_delay(real input_mv, logic rising);
        real magnitude;
        magnitude = input_mv < 0.0 ? -input_mv : input_mv;
        if (magnitude < 1.0e-3) magnitude = 1.0e-3;
        return (rising ? sense_rise_t0_ns : sense_fall_t0_ns) + sense_tau_ns * $ln(1.0e3 * vdd_v / magnitude);
    endfunction

    // The split grows from the word line's rise until sae, or until the word line closes if
    // that comes first. A word line not yet open at sae gives no split, and the offset alone
    // decides.
    task automatic sense();
        logic [15:0] word;
        real input_mv [16];
        real drop;
        realtime split_end;
        #(sae_ns);
        if (!we_d) begin
            sae_rise = $realtime;
            split_end = start + wl_off_read_ns;
            if (sae_rise < split_end) split_end = sae_rise;
            drop = wl_rise >= start ? bit_line_drop(wl_rise, split_end) : 0.0;
            sense_split_mv = 1.0e3 * drop;
            for (int c = 0; c < 16; c++) begin
                bl_v[c] = cells[row][c] ? vdd_v : vdd_v - drop;
                blb_v[c] = cells[row][c] ? vdd_v - drop : vdd_v;
                split_mv[c] = 1.0e3 * (bl_v[c] - blb_v[c]);
                input_mv[c] = split_mv[c] - offset_mv;
                if (cells[row][c] === 1'bx) word[c] = 1'bx;
                else word[c] = input_mv[c] > 0.0;
            end
            for (int c = 0; c < 16; c++) begin
                if (word[c] !== dout[c]) begin
                    if (word[c] === 1'b1) dout[c] <= #(sense_delay(input_mv[c], 1'b1)) 1'b1;
                    else if (word[c] === 1'b0) dout[c] <= #(sense_delay(input_mv[c], 1'b0)) 1'b0;
                    else dout[c] <= #(sense_delay(input_mv[c], 1'b0)) 1'bx;
                end
            end
        end
    endtask

    // The read tap closes the word line unless we_q is high by then, as in the timing generator,
    // and the write tap closes it otherwise. A write pulse shorter than the flip time leaves the
    // cells of the row unknown.
    task automatic close_word_line();
        #(wl_off_read_ns);
        if (we_d && wl_off_write_ns > wl_off_read_ns) #(wl_off_write_ns - wl_off_read_ns);
        if (wl_open) begin
            wl_open = 1'b0;
            if (writing && !flipped) cells[row] = 'x;
            for (int c = 0; c < 16; c++) begin
                bl_v[c] = vdd_v;
                blb_v[c] = vdd_v;
            end
        end
    endtask

    // parameter file
    function automatic bit is_number(string text);
        int i;
        int digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    string names [$];
    real values [$];

    function automatic int find(string name);
        foreach (names[k]) if (names[k] == name) return k;
        return -1;
    endfunction

    task automatic read_parameters();
        string file;
        string line;
        string name;
        string text;
        string extra;
        string required [$];
        real value;
        int handle;
        int count;
        int number;

        if (!$value$plusargs("params=%s", file)) $fatal(1, "sram16x16: no +params=FILE");
        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "sram16x16: cannot open parameter file %s", file);
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            name = "";
            text = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (count != 2 || !is_number(text))
                $fatal(1, "sram16x16: %s line %0d is not 'name value': %s", file, number, line);
            if (find(name) >= 0) $fatal(1, "sram16x16: %s sets %s twice", file, name);
            void'($sscanf(text, "%f", value));
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(handle);

        required = '{"vdd_v", "gate_ns", "clk_to_q_ns", "wl_en_ns", "decoder_ns", "sae_ns",
                     "wl_off_read_ns", "wl_off_write_ns", "c_bl_ff", "i_read_ua", "offset_mv",
                     "sense_tau_ns", "sense_rise_t0_ns", "sense_fall_t0_ns", "flip_ns", "logic_read_pj",
                     "column_read_pj", "logic_write_pj", "column_write_pj"};
        foreach (names[k]) begin
            count = 0;
            foreach (required[j]) if (required[j] == names[k]) count++;
            if (count == 0) $fatal(1, "sram16x16: %s sets unknown parameter %s", file, names[k]);
            // only the offset may be zero or negative
            if (names[k] != "offset_mv" && values[k] <= 0.0)
                $fatal(1, "sram16x16: %s sets %s to %g", file, names[k], values[k]);
        end
        foreach (required[k])
            if (find(required[k]) < 0) $fatal(1, "sram16x16: %s has no %s", file, required[k]);

        vdd_v = values[find("vdd_v")];
        gate_ns = values[find("gate_ns")];
        clk_to_q_ns = values[find("clk_to_q_ns")];
        wl_en_ns = values[find("wl_en_ns")];
        decoder_ns = values[find("decoder_ns")];
        sae_ns = values[find("sae_ns")];
        wl_off_read_ns = values[find("wl_off_read_ns")];
        wl_off_write_ns = values[find("wl_off_write_ns")];
        c_bl_ff = values[find("c_bl_ff")];
        i_read_ua = values[find("i_read_ua")];
        offset_mv = values[find("offset_mv")];
        sense_tau_ns = values[find("sense_tau_ns")];
        sense_rise_t0_ns = values[find("sense_rise_t0_ns")];
        sense_fall_t0_ns = values[find("sense_fall_t0_ns")];
        flip_ns = values[find("flip_ns")];
        logic_read_pj = values[find("logic_read_pj")];
        column_read_pj = values[find("column_read_pj")];
        logic_write_pj = values[find("logic_write_pj")];
        column_write_pj = values[find("column_write_pj")];
    endtask

endmodule
