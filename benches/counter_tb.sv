`timescale 1ps / 1ps

module counter_tb;

    localparam int WIDTH = 24;
    localparam longint CLOCK_PS = 31250;
    localparam longint FIRST_EDGE_PS = CLOCK_PS / 2;
    localparam longint FULL = (longint'(1) << WIDTH) - 1;
    localparam longint MARGIN_PS = 6 * CLOCK_PS;
    localparam longint SETTLE_PS = 8 * CLOCK_PS;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic [1:0]       nsel = 2'd0;
    logic             osc = 1'b0;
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

    // 32 MHz, rising edges at 15.625 ns + k * 31.25 ns
    always #(CLOCK_PS / 2) clk = ~clk;

    // tallies
    int checks = 0;
    int failures = 0;
    int events = 0;
    int gates = 0;
    int overflows = 0;
    int valids = 0;

    string case_names[$];
    int    case_valids[$];
    int    case_failures[$];
    int    current = 0;

    task automatic check(input bit ok, input int which, input longint at, input string text);
        checks++;
        if (!ok) begin
            failures++;
            case_failures[which]++;
            $display("FAIL %s at %0.6f us: %s", case_names[which], at / 1.0e6, text);
        end
    endtask

    task automatic stop(input string text);
        $display("ERROR %s", text);
        $finish(0);
    endtask

    // code bound
    // The first synchroniser flip-flop takes osc on the first rising clock edge after an osc edge,
    // and the rest of the path adds whole cycles. A gate from osc rise r0 to r1 thus reads
    // ceil((r1 - t0) / Tc) - ceil((r0 - t0) / Tc) counts, with t0 any clock edge, which is
    // floor(D * f) or ceil(D * f) for D = r1 - r0. Summed over adjoining gates the ceilings cancel,
    // so the same bound holds for the sum over their whole span. The counter acts on the third
    // clock edge after the osc edge, so valid rises more than 2 and at most 3 cycles after it.
    function automatic longint floor_count(input longint span);
        return span / CLOCK_PS;
    endfunction

    function automatic longint ceil_count(input longint span);
        return (span + CLOCK_PS - 1) / CLOCK_PS;
    endfunction

    // expected valid pulses, oldest first
    longint expect_from[$];
    longint expect_to[$];
    longint expect_start[$];
    longint expect_end[$];
    longint expect_chain[$];
    bit     expect_ovf[$];
    int     expect_case[$];

    task automatic expect_gate(input longint start, input longint stop_at, input longint chain);
        expect_from.push_back(stop_at + 2 * CLOCK_PS);
        expect_to.push_back(stop_at + 3 * CLOCK_PS);
        expect_start.push_back(start);
        expect_end.push_back(stop_at);
        expect_chain.push_back(chain);
        expect_ovf.push_back(1'b0);
        expect_case.push_back(current);
        gates++;
    endtask

    // The overflow is flagged 2^24 - 1 cycles after the counter acted on the starting osc edge, on
    // the clock edge where a gate of 2^24 - 1 counts would end, so valid rises 2^24 + 1 to 2^24 + 2
    // cycles after that osc edge.
    task automatic expect_overflow(input longint start);
        expect_from.push_back(start + (FULL + 2) * CLOCK_PS);
        expect_to.push_back(start + (FULL + 3) * CLOCK_PS);
        expect_start.push_back(start);
        expect_end.push_back(-1);
        expect_chain.push_back(-1);
        expect_ovf.push_back(1'b1);
        expect_case.push_back(current);
        overflows++;
    endtask

    task automatic drop_expected();
        void'(expect_from.pop_front());
        void'(expect_to.pop_front());
        void'(expect_start.pop_front());
        void'(expect_end.pop_front());
        void'(expect_chain.pop_front());
        void'(expect_ovf.pop_front());
        void'(expect_case.pop_front());
    endtask

    task automatic report_missing(input longint limit);
        while (expect_to.size() > 0 && expect_to[0] < limit) begin
            if (expect_ovf[0])
                check(1'b0, expect_case[0], expect_to[0], "no valid for the overflow");
            else
                check(1'b0, expect_case[0], expect_to[0],
                      $sformatf("no valid for the gate from %0.6f us to %0.6f us",
                                expect_start[0] / 1.0e6, expect_end[0] / 1.0e6));
            drop_expected();
        end
    endtask

    // reference gate sequence, from the osc edges as driven
    bit     armed = 1'b0;
    int     periods_wanted = 1;
    int     periods_seen = 0;
    longint gate_start = 0;
    longint chain_start = 0;
    longint last_control = 0;
    longint last_rise = -1;
    longint last_fall = -1;

    function automatic int periods_for(input logic [1:0] select);
        case (select)
            2'd0:    return 1;
            2'd1:    return 4;
            default: return 16;
        endcase
    endfunction

    task automatic advance(input longint at, input bit edge_like);
        if (armed && at >= gate_start + (FULL - 2) * CLOCK_PS) begin
            check(!edge_like || at > gate_start + (FULL + 3) * CLOCK_PS + MARGIN_PS, current, at,
                  "stimulus: osc rise or control too close to the overflow");
            expect_overflow(gate_start);
            armed = 1'b0;
        end
    endtask

    task automatic reference_rise(input longint at);
        if (rst_n !== 1'b1)
            return;
        check(at - last_control > MARGIN_PS, current, at, "stimulus: osc rise too close to a control change");
        if (!armed) begin
            armed = 1'b1;
            gate_start = at;
            chain_start = at;
            periods_seen = 0;
        end else begin
            periods_seen++;
            if (periods_seen == periods_wanted) begin
                expect_gate(gate_start, at, chain_start);
                gate_start = at;
                periods_seen = 0;
            end
        end
    endtask

    task automatic reference_control(input longint at);
        check(last_rise < 0 || at - last_rise > MARGIN_PS, current, at, "stimulus: control change too close to an osc rise");
        last_control = at;
        armed = 1'b0;
    endtask

    // valid monitor
    longint valid_rose = -1;
    longint last_valid = -1;
    bit     chain_ok = 1'b0;
    longint chain_sum = 0;
    longint chain_end = -1;

    task automatic observe(input longint at);
        longint span, low, high;
        int which;

        valids++;
        case_valids[current]++;
        report_missing(at);
        if (expect_from.size() == 0 || at <= expect_from[0]) begin
            check(1'b0, current, at, $sformatf("valid with code %0d ovf %b and no complete gate behind it", code, ovf));
            return;
        end

        which = expect_case[0];
        check(valid === 1'b1, which, at, "valid unknown");
        if (expect_ovf[0]) begin
            check(ovf === 1'b1, which, at, $sformatf("overflow with ovf %b", ovf));
            check(code === {WIDTH{1'b1}}, which, at, $sformatf("overflow with code %0d, not all ones", code));
            chain_ok = 1'b0;
        end else begin
            span = expect_end[0] - expect_start[0];
            low = floor_count(span);
            high = ceil_count(span);
            check(ovf === 1'b0, which, at, $sformatf("ovf %b on an ordinary code", ovf));
            check(!$isunknown(code) && code >= low && code <= high, which, at,
                  $sformatf("code %0d outside %0d to %0d for a gate of %0.3f ns", code, low, high, span / 1.0e3));
            if (expect_chain[0] == expect_start[0]) begin
                chain_ok = !$isunknown(code);
                chain_sum = code;
            end else if (chain_ok && chain_end == expect_start[0]) begin
                chain_sum += code;
                span = expect_end[0] - expect_chain[0];
                low = floor_count(span);
                high = ceil_count(span);
                check(!$isunknown(code) && chain_sum >= low && chain_sum <= high, which, at,
                      $sformatf("codes since %0.6f us add up to %0d, outside %0d to %0d",
                                expect_chain[0] / 1.0e6, chain_sum, low, high));
            end else begin
                chain_ok = 1'b0;
            end
            chain_end = expect_end[0];
        end
        drop_expected();
    endtask

    always @(posedge valid) begin
        valid_rose = $time;
        last_valid = $time;
        #1 observe(valid_rose);
    end

    always @(negedge valid) begin
        if (valid_rose >= 0)
            check($time - valid_rose == CLOCK_PS, current, $time,
                  $sformatf("valid high for %0.3f ns", ($time - valid_rose) / 1.0e3));
        valid_rose = -1;
    end

    always @(ovf) begin
        #1;
        if (rst_n === 1'b1)
            check(last_valid == $time - 1, current, $time, $sformatf("ovf moved to %b without valid", ovf));
    end

    // stimulus
    initial begin
        string  path, op, name;
        longint at;
        longint value;
        int     file, got;

        case_names.push_back("start");
        case_valids.push_back(0);
        case_failures.push_back(0);

        if (!$value$plusargs("stimulus=%s", path))
            stop("no +stimulus= file given");
        file = $fopen(path, "r");
        if (file == 0)
            stop($sformatf("can't open %s", path));

        forever begin
            got = $fscanf(file, "%d %s", at, op);
            if (got != 2)
                stop($sformatf("stimulus line %0d unreadable", events + 1));
            if (op == "case")
                got = $fscanf(file, "%s", name);
            else if (op != "end")
                got = $fscanf(file, "%d", value);
            if (got != 1 && op != "end")
                stop($sformatf("stimulus line %0d has no value", events + 1));
            if (at < $time)
                stop($sformatf("stimulus line %0d goes back in time", events + 1));

            // an overflow due before this event is expected before waiting for it
            advance(at, op == "rst" || op == "nsel" || (op == "osc" && value == 1));
            #(at - $time);
            events++;
            report_missing($time - CLOCK_PS);

            if (op == "case") begin
                case_names.push_back(name);
                case_valids.push_back(0);
                case_failures.push_back(0);
                current = case_names.size() - 1;
            end else if (op == "osc") begin
                if (value == osc || (value != 0 && value != 1))
                    stop($sformatf("stimulus line %0d is no osc edge", events));
                if ((at - FIRST_EDGE_PS) % CLOCK_PS == 0)
                    check(1'b0, current, at, "stimulus: osc edge on a clock edge");
                if (value == 1) begin
                    check(last_fall < 0 || at - last_fall >= 2 * CLOCK_PS, current, at, "stimulus: osc low for less than two cycles");
                    osc = 1'b1;
                    reference_rise(at);
                    last_rise = at;
                end else begin
                    check(at - last_rise >= 2 * CLOCK_PS, current, at, "stimulus: osc high for less than two cycles");
                    osc = 1'b0;
                    last_fall = at;
                end
            end else if (op == "rst") begin
                if (value != 0 && value != 1)
                    stop($sformatf("stimulus line %0d sets rst_n to %0d", events, value));
                rst_n = value[0];
                reference_control(at);
            end else if (op == "nsel") begin
                if (value < 0 || value > 3)
                    stop($sformatf("stimulus line %0d sets nsel to %0d", events, value));
                if (value[1:0] != nsel)
                    reference_control(at);
                nsel = value[1:0];
                periods_wanted = periods_for(nsel);
            end else if (op == "end") begin
                #(SETTLE_PS);
                report_missing($time + 1);
                check(valid === 1'b0 && valid_rose < 0, current, $time, "valid still high at the end");
                foreach (case_names[i])
                    $display("case %s valids %0d failures %0d", case_names[i], case_valids[i], case_failures[i]);
                $display("counter_tb events = %0d", events);
                $display("counter_tb gates = %0d", gates);
                $display("counter_tb overflows = %0d", overflows);
                $display("counter_tb valids = %0d", valids);
                $display("counter_tb checks = %0d", checks);
                $display("counter_tb failures = %0d", failures);
                $display("counter_tb end");
                $finish(0);
            end else begin
                stop($sformatf("stimulus line %0d has the unknown event %s", events, op));
            end
        end
    end

endmodule
