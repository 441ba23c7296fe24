`timescale 1ps / 1ps

module counter_reset;

    localparam int WIDTH = 24;
    localparam longint CLOCK_PS = 31250;
    localparam longint OSC_PERIOD_PS = 324_100;
    localparam longint OSC_HIGH_PS = 162_000;
    localparam longint NOISE_STEP_PS = 23_000;

    logic             clk = 1'bx;
    logic             rst_n = 1'bx;
    logic [1:0]       nsel = 2'bxx;
    logic             dual = 1'bx;
    logic             osc = 1'bx;
    logic [WIDTH-1:0] code;
    logic             valid;
    logic             ovf;
    logic             gsel;
    logic             tag_g2;
    logic [1:0]       tag_pos;

    rdc_counter #(.WIDTH(WIDTH)) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .nsel   (nsel),
        .dual   (dual),
        .osc    (osc),
        .code   (code),
        .valid  (valid),
        .ovf    (ovf),
        .gsel   (gsel),
        .tag_g2 (tag_g2),
        .tag_pos(tag_pos)
    );

    integer seed = 7;

    function automatic logic noise();
        case ($unsigned($random(seed)) % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // clock, run or held by the stimulus; from x it starts with a rising edge
    bit clock_running = 1'b0;

    always begin
        wait (clock_running);
        #(CLOCK_PS / 2);
        if (clock_running)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // osc, a square wave once known and 0, 1, x or z at random before
    bit osc_known = 1'b0;

    always begin
        if (osc_known) begin
            osc = 1'b1;
            #(OSC_HIGH_PS);
            osc = 1'b0;
            #(OSC_PERIOD_PS - OSC_HIGH_PS);
        end else begin
            osc = noise();
            #(NOISE_STEP_PS);
        end
    end

    // unknown_outputs is the number of output ports (code, valid, ovf, gsel, tag_g2, tag_pos) that
    // held an x or z bit at any sample or at any change, from the first assertion of rst_n to the end
    // of the run. Samples are taken 1 ps after every clock edge and after every change of rst_n,
    // nsel, dual or osc.
    bit sampling = 1'b0;
    bit code_unknown = 1'b0;
    bit valid_unknown = 1'b0;
    bit ovf_unknown = 1'b0;
    bit gsel_unknown = 1'b0;
    bit tag_g2_unknown = 1'b0;
    bit tag_pos_unknown = 1'b0;
    int samples = 0;
    int valids = 0;
    int g2_codes = 0;

    task automatic note_unknown();
        code_unknown |= $isunknown(code);
        valid_unknown |= $isunknown(valid);
        ovf_unknown |= $isunknown(ovf);
        gsel_unknown |= $isunknown(gsel);
        tag_g2_unknown |= $isunknown(tag_g2);
        tag_pos_unknown |= $isunknown(tag_pos);
    endtask

    always @(clk or rst_n or nsel or dual or osc) begin
        #1;
        if (sampling) begin
            samples++;
            note_unknown();
        end
    end

    always @(code or valid or ovf or gsel or tag_g2 or tag_pos)
        if (sampling)
            note_unknown();

    always @(posedge valid)
        if (sampling && valid === 1'b1) begin
            valids++;
            if (tag_g2 === 1'b1)
                g2_codes++;
        end

    task automatic noisy_inputs(input int steps);
        repeat (steps) begin
            nsel = {noise(), noise()};
            dual = noise();
            #(NOISE_STEP_PS * 3);
        end
    endtask

    task automatic osc_periods(input int count);
        repeat (count) @(posedge osc);
    endtask

    initial begin
        // reset asserted with the clock stopped at x and every input unknown or moving
        #(1000);
        rst_n = 1'b0;
        sampling = 1'b1;
        noisy_inputs(8);

        // clock running, stopped high, stopped low and running again, all in reset
        clock_running = 1'b1;
        noisy_inputs(16);
        wait (clk === 1'b1);
        clock_running = 1'b0;
        noisy_inputs(6);
        clock_running = 1'b1;
        wait (clk === 1'b0);
        clock_running = 1'b0;
        noisy_inputs(6);
        clock_running = 1'b1;
        noisy_inputs(10);

        // inputs known, released while osc is high, gates at every nsel in both modes
        nsel = 2'd0;
        dual = 1'b0;
        osc_known = 1'b1;
        osc_periods(3);
        #(OSC_HIGH_PS / 2);
        rst_n = 1'b1;
        osc_periods(6);
        nsel = 2'd1;
        osc_periods(10);
        nsel = 2'd3;
        osc_periods(130);
        nsel = 2'd2;
        osc_periods(3);
        nsel = 2'd0;
        dual = 1'b1;
        osc_periods(14);

        // asserted part-way through a G2 gate, inputs unknown again, released with the clock stopped
        @(posedge gsel);
        @(posedge osc);
        #(OSC_HIGH_PS / 3);
        rst_n = 1'b0;
        osc_known = 1'b0;
        noisy_inputs(12);
        nsel = 2'd0;
        osc_known = 1'b1;
        osc_periods(2);
        @(negedge osc);
        #(OSC_HIGH_PS / 3);
        clock_running = 1'b0;
        #(CLOCK_PS * 2);
        rst_n = 1'b1;
        #(CLOCK_PS * 3);
        clock_running = 1'b1;
        osc_periods(14);

        $display("counter_reset samples = %0d", samples);
        $display("counter_reset valids = %0d", valids);
        $display("counter_reset g2_codes = %0d", g2_codes);
        $display("counter_reset unknown code %0d valid %0d ovf %0d gsel %0d tag_g2 %0d tag_pos %0d", code_unknown,
                 valid_unknown, ovf_unknown, gsel_unknown, tag_g2_unknown, tag_pos_unknown);
        $display("counter_reset unknown_outputs = %0d", int'(code_unknown) + int'(valid_unknown) + int'(ovf_unknown)
                 + int'(gsel_unknown) + int'(tag_g2_unknown) + int'(tag_pos_unknown));
        $display("counter_reset end");
        $finish(0);
    end

endmodule
