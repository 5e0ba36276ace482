// Testbench of ampdac_logic: every code in both modes against a reference model
`timescale 1ns / 1ps

module ampdac_logic_tb;

    reg        clk = 1'b0;
    reg        interp = 1'b0;
    reg  [7:0] d = 8'd0;
    wire [3:0]  a_b;
    wire [15:1] a_t;
    wire [3:0]  b_b;
    wire [15:1] b_t;

    ampdac_logic dut (
        .CLK(clk), .INTERP(interp), .D(d),
        .A_B(a_b), .A_T(a_t), .B_B(b_b), .B_T(b_t)
    );

    real period = 25.0;
    integer errors = 0;
    integer checks = 0;
    integer cycle = 0;

    function [18:0] expected;
        input [7:0] word;
        integer segment;
        begin
            expected[3:0] = word[3:0];
            for (segment = 1; segment < 16; segment = segment + 1)
                expected[3 + segment] = word[7:4] >= segment;
        end
    endfunction

    // reference model
    // The input register takes D on the rising edge, bank A the registered word on the
    // next rising edge. Bank B takes it on the falling edge in between when INTERP is
    // high, else with bank A. A fall of INTERP while CLK is high starts a rising edge of
    // bank B's clock, which hands it the word that the falling edge would have given it.
    reg [7:0]  model_code = 8'd0;
    reg [18:0] model_a = 19'd0;
    reg [18:0] model_b = 19'd0;
    reg        model_interp = 1'b0;

    task clock_rises;
        begin
            model_a = expected(model_code);
            if (!model_interp)
                model_b = expected(model_code);
            model_code = d;
        end
    endtask

    task clock_falls;
        begin
            if (model_interp)
                model_b = expected(model_code);
        end
    endtask

    task set_mode;
        input value;
        begin
            if (model_interp && !value && clk)
                model_b = expected(model_code);
            interp = value;
            model_interp = value;
        end
    endtask

    // Outputs are judged from the third cycle on: the registers start at random in
    // gate simulation, and two rising edges fill the pipeline.
    task compare;
        input [8*16-1:0] where;
        begin
            if (cycle >= 3) begin
                checks = checks + 1;
                if ({a_t, a_b} !== model_a) begin
                    errors = errors + 1;
                    if (errors <= 10)
                        $display("BENCH FAIL: bank A %0s cycle %0d: %b, expected %b",
                                 where, cycle, {a_t, a_b}, model_a);
                end
                if ({b_t, b_b} !== model_b) begin
                    errors = errors + 1;
                    if (errors <= 10)
                        $display("BENCH FAIL: bank B %0s cycle %0d mode %0d: %b, expected %b",
                                 where, cycle, model_interp, {b_t, b_b}, model_b);
                end
            end
        end
    endtask

    // one clock period: code on D, and the mode, from a quarter period after the rising edge
    task run_code_and_mode;
        input [7:0] code;
        input       mode;
        begin
            clk = 1'b1;
            clock_rises();
            cycle = cycle + 1;
            #(period / 10);
            compare("after rise");
            #(period / 4 - period / 10);
            d = code;
            set_mode(mode);
            #(period / 10);
            compare("after mode");
            #(period / 4 - 2 * period / 10);
            compare("before fall");
            #(period / 10);
            clk = 1'b0;
            clock_falls();
            #(period / 10);
            compare("after fall");
            #(period / 2 - 2 * period / 10);
            compare("before rise");
            #(period / 10);
        end
    endtask

    task run_code;
        input [7:0] code;
        begin
            run_code_and_mode(code, model_interp);
        end
    endtask

    integer code;
    integer step;
    integer seed = 20261220;
    reg [7:0] random_code;

    initial begin
        if (!$value$plusargs("period_ns=%f", period))
            period = 25.0;

        // single hold: every code, then a sweep downwards
        set_mode(1'b0);
        for (code = 0; code < 256; code = code + 1)
            run_code(code[7:0]);
        for (code = 255; code >= 0; code = code - 1)
            run_code(code[7:0]);

        // interpolation, entered while codes run
        run_code_and_mode(8'd200, 1'b1);
        for (code = 0; code < 256; code = code + 1)
            run_code(code[7:0]);
        for (code = 255; code >= 0; code = code - 1)
            run_code(code[7:0]);

        // random codes, the mode changed every few clocks
        for (step = 0; step < 200; step = step + 1) begin
            random_code = $random(seed);
            if (step % 7 == 3)
                run_code_and_mode(random_code, ~model_interp);
            else
                run_code(random_code);
        end

        $display("%0d checks in %0d cycles", checks, cycle);
        if (errors == 0 && checks > 4000)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL: %0d errors in %0d checks", errors, checks);
        $finish;
    end

    // watchdog
    initial begin
        #(period * 2000);
        $display("BENCH FAIL: watchdog after %0d cycles", cycle);
        $finish;
    end

endmodule
