// Reset test of tidmix_trim: no unknown on trim or sdo from the moment rst_n is asserted
`timescale 1ns / 1ps

module tb_tidmix_trim_reset;

    localparam time PERIOD = 100ns;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic sdi = 1'bx;
    logic sle = 1'bx;
    logic sdo;
    logic [5:0] trim;

    tidmix_trim dut (.clk(clk), .rst_n(rst_n), .sdi(sdi), .sle(sle), .sdo(sdo), .trim(trim));

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;
    bit watching = 1'b0;
    string phase = "power-up";

    task automatic expect_clear();
        checks++;
        if ($isunknown(trim) || $isunknown(sdo) || trim !== 6'd0 || sdo !== 1'b0) begin
            failures++;
            if (failures <= 20) $display("%0d ns, %s: trim = %b, sdo = %b", $time, phase, trim, sdo);
        end
    endtask

    // checked on both clock edges and on every change of an output while watching
    always @(clk) if (watching) begin
        #1ns;
        expect_clear();
    end

    always @(trim or sdo) if (watching) expect_clear();

    initial begin
        // power-up with every input unknown, clock running
        repeat (2) @(posedge clk);

        // assert reset away from an edge, inputs still unknown
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1ns;
        phase = "reset asserted";
        expect_clear();
        watching = 1'b1;
        repeat (8) @(posedge clk);

        // inputs toggle between known and unknown levels under reset
        phase = "reset held, inputs moving";
        for (int step = 0; step < 8; step++) begin
            #(PERIOD / 4);
            sdi = step[0] ? 1'bx : 1'b1;
            sle = step[1] ? 1'bx : 1'b1;
            @(posedge clk);
        end

        // release with the load strobe unknown and zeros on sdi
        #(PERIOD / 4);
        phase = "released, sle unknown";
        sdi = 1'b0;
        sle = 1'bx;
        rst_n = 1'b1;
        repeat (8) @(posedge clk);

        // a copy with sdi unknown must take the cleared stages
        #(PERIOD / 4);
        phase = "released, copy with sdi unknown";
        sdi = 1'bx;
        sle = 1'b1;
        repeat (8) @(posedge clk);

        // zeros shifted through the whole register
        #(PERIOD / 4);
        phase = "released, zeros shifted";
        sdi = 1'b0;
        sle = 1'b0;
        repeat (8) @(posedge clk);
        sle = 1'b1;
        repeat (2) @(posedge clk);

        #(PERIOD / 4);
        watching = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 1000);
        $display("error: the reset test did not finish within 1000 cycles");
        $finish;
    end

endmodule
