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
    logic             osc = 1'bx;
    logic [WIDTH-1:0] code;
    logic             valid;
    logic             ovf;

    rdc_counter #(.WIDTH(WIDTH)) dut (
        .clk  (clk),
        .rst_n(rst_n),
        .nsel (nsel),
        .osc  (osc),
        .code (code),
        .valid(valid),
        .ovf  (ovf)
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

    // unknown_outputs is the number of output ports (code, valid, ovf) that held an x or z bit at
    // any sample or at any change, from the first assertion of rst_n to the end of the run. Samples
    // are taken 1 ps after every clock edge and after every change of rst_n, nsel or osc.
    bit sampling = 1'b0;
    bit code_unknown = 1'b0;
    bit valid_unknown = 1'b0;
    bit ovf_unknown = 1'b0;
    int samples = 0;
    int valids = 0;

    task automatic sample();
        samples++;
        code_unknown |= $isunknown(code);
        valid_unknown |= $isunknown(valid);
        ovf_unknown |= $isunknown(ovf);
    endtask

    always @(clk or rst_n or nsel or osc) begin
        #1;
        if (sampling)
            sample();
    end

    always @(code or valid or ovf) begin
        if (sampling) begin
            code_unknown |= $isunknown(code);
            valid_unknown |= $isunknown(valid);
            ovf_unknown |= $isunknown(ovf);
        end
    end

    always @(posedge valid)
        if (sampling && valid === 1'b1)
            valids++;

    task automatic noisy_nsel(input int steps);
        repeat (steps) begin
            nsel = {noise(), noise()};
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
        noisy_nsel(8);

        // clock running, stopped high, stopped low and running again, all in reset
        clock_running = 1'b1;
        noisy_nsel(16);
        wait (clk === 1'b1);
        clock_running = 1'b0;
        noisy_nsel(6);
        clock_running = 1'b1;
        wait (clk === 1'b0);
        clock_running = 1'b0;
        noisy_nsel(6);
        clock_running = 1'b1;
        noisy_nsel(10);

        // inputs known, released while osc is high, gates at every nsel
        nsel = 2'd0;
        osc_known = 1'b1;
        osc_periods(3);
        #(OSC_HIGH_PS / 2);
        rst_n = 1'b1;
        osc_periods(6);
        nsel = 2'd1;
        osc_periods(10);
        nsel = 2'd3;
        osc_periods(34);
        nsel = 2'd2;
        osc_periods(3);

        // asserted part-way through a gate, inputs unknown again, released with the clock stopped
        #(OSC_HIGH_PS / 3);
        rst_n = 1'b0;
        osc_known = 1'b0;
        noisy_nsel(12);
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
        osc_periods(8);

        $display("counter_reset samples = %0d", samples);
        $display("counter_reset valids = %0d", valids);
        $display("counter_reset unknown code %0d valid %0d ovf %0d", code_unknown, valid_unknown, ovf_unknown);
        $display("counter_reset unknown_outputs = %0d", int'(code_unknown) + int'(valid_unknown) + int'(ovf_unknown));
        $display("counter_reset end");
        $finish(0);
    end

endmodule
