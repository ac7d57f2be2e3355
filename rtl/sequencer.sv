module sequencer (
    input  logic       lo_clk,
    input  logic       run,
    input  logic [1:0] code_sel,
    input  logic       test_en,
    input  logic [1:0] path_sel,
    output logic       code,
    output logic [4:1] sel,
    output logic       buf_en
);

    // lo prescaler, a johnson count 00 01 11 10
    // It leaves reset at 00, so the chip counter steps on the 2nd lo_clk rise
    // and every 4th after it, and the code flop follows one rise later. Chip n
    // then starts at the bridge on rise 4n+1, and chip 0 lasts four LO cycles.
    // The step is decoded a cycle ahead into its own flop to keep the decode
    // off the counter's path at 450 MHz.
    logic [1:0] prescale;
    logic       step;

    always_ff @(posedge lo_clk or negedge run) begin
        if (!run) begin
            prescale <= 2'b00;
            step <= 1'b0;
        end else begin
            prescale <= {prescale[0], ~prescale[1]};
            step <= prescale == 2'b00;
        end
    end

    // chip counter
    // Only the low two chip bits are kept. The signs of rows 5 and 7 at the
    // current chip take the place of the upper bits, so that a single gate
    // stands in front of the code flop. Row 2's sign is chip bit 1, and rows
    // below 8 repeat after 8 chips.
    logic [1:0] chip;
    logic       sign_b;
    logic       sign_c;

    always_ff @(posedge lo_clk or negedge run) begin
        if (!run) begin
            chip <= 2'd0;
            sign_b <= 1'b0;
            sign_c <= 1'b0;
        end else if (test_en) begin
            chip <= 2'd0;
            sign_b <= 1'b0;
            sign_c <= 1'b0;
        end else if (step) begin
            chip <= chip + 2'd1;
            sign_b <= sign_b ^ ~&chip;
            sign_c <= sign_c ^ (~chip[0] | chip[1]);
        end
    end

    // code flop
    // The flop holds code inverted, so that it is a reset flop, and one
    // inverter drives the pin. The kit's reset flop and the inverter reach
    // the pin sooner than its set flop alone, which rb needs at the slow
    // corner before it closes at the end of ph1.
    logic [3:0] sign;
    logic       code_n;

    assign sign = {1'b0, sign_c, sign_b, chip[1]};

    always_ff @(posedge lo_clk or negedge run) begin
        if (!run)
            code_n <= 1'b0;
        else
            code_n <= sign[code_sel];
    end

    assign code = ~code_n;

    // test decode
    assign buf_en = test_en & run;

    assign sel = buf_en ? 4'(1 << path_sel) : 4'b0000;

endmodule
