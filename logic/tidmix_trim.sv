// Trim register for the IM2 correction array. The word enters on sdi MSB first, one bit on each
// rising clk edge while sle is low, and the last stage drives sdo so that registers can be chained.
// On a rising clk edge with sle high the stages hold and are copied into trim, so the array only
// ever sees whole words. rst_n clears the stages and trim to code 0 at once, and must be released
// synchronously to clk.

module tidmix_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       sle,
    output logic       sdo,
    output logic [5:0] trim
);

    logic [5:0] stages;

    // shift stages
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stages <= 6'd0;
        else if (!sle)
            stages <= {stages[4:0], sdi};
    end

    assign sdo = stages[5];

    // held word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= 6'd0;
        else if (sle)
            trim <= stages;
    end

endmodule
