// Self-checking testbench of tidmix_trim: two registers chained against a serial-line model
`timescale 1ns / 1ps

module tb_tidmix_trim;

    localparam int REGISTERS = 2;
    localparam int LENGTH = 6 * REGISTERS;
    localparam time PERIOD = 100ns;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sdi = 1'b0;
    logic sle = 1'b0;
    logic link;
    logic sdo;
    logic [5:0] trim_first;
    logic [5:0] trim_last;

    // sdi enters the first register, whose sdo feeds the last one
    tidmix_trim first (.clk(clk), .rst_n(rst_n), .sdi(sdi), .sle(sle), .sdo(link), .trim(trim_first));
    tidmix_trim last (.clk(clk), .rst_n(rst_n), .sdi(link), .sle(sle), .sdo(sdo), .trim(trim_last));

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    // The line holds the last twelve bits shifted in, newest last, and zeros after reset. Register
    // index holds the bits that entered 6 * index to 6 * index + 5 shifts ago, the earliest of them
    // its MSB and its sdo.
    bit line[$];
    logic [5:0] held[REGISTERS];

    function automatic logic [5:0] word_of(int code);
        int magnitude = code < 0 ? -code : code;
        return {code < 0 ? 1'b1 : 1'b0, magnitude[4:0]};
    endfunction

    function automatic logic [5:0] shifted(int index);
        logic [5:0] word;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            word[5 - bit_index] = line[LENGTH - 6 * (index + 1) + bit_index];
        return word;
    endfunction

    function automatic void model_reset();
        line.delete();
        repeat (LENGTH) line.push_back(1'b0);
        foreach (held[index]) held[index] = 6'd0;
    endfunction

    function automatic void model_edge(logic data, logic load);
        if (load) begin
            foreach (held[index]) held[index] = shifted(index);
        end else begin
            line.push_back(data);
            void'(line.pop_front());
        end
    endfunction

    // checks
    int failures = 0;
    int checks = 0;

    task automatic expect_bit(string what, logic got, logic want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20) $display("%0d ns: %s is %b, expected %b", $time, what, got, want);
        end
    endtask

    task automatic expect_word(string what, logic [5:0] got, logic [5:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20) $display("%0d ns: %s is %b, expected %b", $time, what, got, want);
        end
    endtask

    task automatic expect_outputs(string moment);
        expect_word({"trim of first register ", moment}, trim_first, held[0]);
        expect_word({"trim of last register ", moment}, trim_last, held[1]);
        expect_bit({"link ", moment}, link, line[LENGTH - 6]);
        expect_bit({"sdo ", moment}, sdo, line[0]);
    endtask

    // one clock cycle
    // Inputs change a quarter period after the rising edge. Outputs are checked just before the
    // next rising edge, where nothing may have moved yet, and again just after it.
    task automatic cycle(logic data, logic load);
        sdi = data;
        sle = load;
        #(PERIOD - PERIOD / 4 - 5ns);
        expect_outputs("before the edge");
        @(posedge clk);
        model_edge(data, load);
        #5ns;
        expect_outputs("after the edge");
        #(PERIOD / 4 - 5ns);
    endtask

    task automatic shift_word(logic [5:0] word);
        for (int bit_index = 5; bit_index >= 0; bit_index--) cycle(word[bit_index], 1'b0);
    endtask

    task automatic load_pair(int code_first, int code_last);
        shift_word(word_of(code_last));
        shift_word(word_of(code_first));
        cycle(1'b0, 1'b1);
        expect_word("word of the first register's code", trim_first, word_of(code_first));
        expect_word("word of the last register's code", trim_last, word_of(code_last));
    endtask

    task automatic reset_at(time delay);
        #delay;
        rst_n = 1'b0;
        model_reset();
        #1ns;
        expect_outputs("just after reset");
    endtask

    initial begin
        // start up in reset, with known inputs
        model_reset();
        @(posedge clk);
        #(PERIOD / 4);
        expect_outputs("in reset");
        rst_n = 1'b1;

        // sign and magnitude
        expect_word("word of +5", word_of(5), 6'b000101);
        expect_word("word of -5", word_of(-5), 6'b100101);
        expect_word("word of -31", word_of(-31), 6'b111111);
        expect_word("word of 0", word_of(0), 6'b000000);

        // every code, in both registers
        for (int code = -31; code <= 31; code++) load_pair(code, -code);
        for (int code = -31; code <= 31; code++) load_pair(code, code == 31 ? -31 : code + 1);

        // held words stay put while new words shift through
        load_pair(-21, 10);
        for (int step = 0; step < 3 * LENGTH; step++) cycle(step % 3 == 1 || step % 5 == 0, 1'b0);

        // a long sle holds the stages and copies the same word on every edge
        repeat (3) cycle(1'b1, 1'b1);

        // words chained out on sdo, bit by bit, with a zero word behind them
        load_pair(27, -6);
        for (int step = 0; step < LENGTH; step++) cycle(1'b0, 1'b0);

        // reset in the middle of a shift, away from any edge
        load_pair(-13, 22);
        shift_word(6'b111111);
        repeat (3) cycle(1'b1, 1'b0);
        reset_at(10ns);
        repeat (3) cycle(1'b1, 1'b1);
        rst_n = 1'b1;
        cycle(1'b0, 1'b1);
        expect_word("trim of first register after reset and a copy", trim_first, 6'd0);
        expect_word("trim of last register after reset and a copy", trim_last, 6'd0);
        for (int step = 0; step < LENGTH; step++) begin
            cycle(1'b0, 1'b0);
            expect_bit("sdo after reset", sdo, 1'b0);
        end

        // reset asserted during the copy cycle
        load_pair(31, -31);
        shift_word(6'b101010);
        sle = 1'b1;
        reset_at(PERIOD / 2);
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        load_pair(7, -7);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that never reaches its end prints no failures line
    initial begin
        #(PERIOD * 5000);
        $display("error: the bench did not finish within 5000 cycles");
        $finish;
    end

endmodule
