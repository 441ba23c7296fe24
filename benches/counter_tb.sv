`timescale 1ps / 1ps

module counter_tb;

    localparam int WIDTH = 24;
    localparam longint CLOCK_PS = 31250;
    localparam longint FIRST_EDGE_PS = CLOCK_PS / 2;
    localparam longint FULL = (longint'(1) << WIDTH) - 1;
    localparam longint MARGIN_PS = 6 * CLOCK_PS;
    localparam longint GAP_PS = 8 * CLOCK_PS;
    localparam longint SETTLE_PS = 8 * CLOCK_PS;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic [1:0]       nsel = 2'd0;
    logic             dual = 1'b0;
    logic             osc = 1'b0;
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
    int    case_checks[$];
    int    case_failures[$];
    int    current = 0;

    task automatic check(input bit ok, input int which, input longint at, input string text);
        checks++;
        case_checks[which]++;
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
    // clock edge after the osc edge, so valid rises more than 2 and at most 3 cycles after it, and
    // so does a change of gsel at the end of a gate.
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
    longint expect_dropped[$];
    bit     expect_ovf[$];
    bit     expect_g2[$];
    int     expect_pos[$];
    int     expect_case[$];

    task automatic expect_valid(input longint from, input longint to, input longint start, input longint stop_at,
                                input longint chain, input longint dropped, input bit overflow, input bit g2,
                                input int pos);
        expect_from.push_back(from);
        expect_to.push_back(to);
        expect_start.push_back(start);
        expect_end.push_back(stop_at);
        expect_chain.push_back(chain);
        expect_dropped.push_back(dropped);
        expect_ovf.push_back(overflow);
        expect_g2.push_back(g2);
        expect_pos.push_back(pos);
        expect_case.push_back(current);
    endtask

    task automatic drop_expected();
        void'(expect_from.pop_front());
        void'(expect_to.pop_front());
        void'(expect_start.pop_front());
        void'(expect_end.pop_front());
        void'(expect_chain.pop_front());
        void'(expect_dropped.pop_front());
        void'(expect_ovf.pop_front());
        void'(expect_g2.pop_front());
        void'(expect_pos.pop_front());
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
    // Groups run G1, G2, G2, G1. The period that begins where gsel changes is dropped, and so is the
    // first one after a restart that changed gsel. A drop still pending is kept across a restart.
    bit     armed = 1'b0;
    bit     skip = 1'b0;
    bit     dual_on = 1'b0;
    bit     threshold = 1'b0;
    int     position = 0;
    int     periods_wanted = 1;
    int     periods_seen = 0;
    longint gate_start = 0;
    longint chain_start = 0;
    longint dropped_start = -1;
    longint last_control = 0;
    longint last_rise = -1;
    longint last_fall = -1;

    // the window in which gsel must take the reference threshold, and its last observed change
    longint gsel_from = -1;
    longint gsel_to = -1;
    longint last_gsel_change = -1;

    function automatic int periods_for(input logic [1:0] select);
        case (select)
            2'd0:    return 1;
            2'd1:    return 4;
            2'd2:    return 16;
            default: return 64;
        endcase
    endfunction

    function automatic bit g2_at(input int pos);
        return pos == 1 || pos == 2;
    endfunction

    task automatic move_gsel(input bit value, input longint from, input longint to);
        if (value != threshold) begin
            threshold = value;
            gsel_from = from;
            gsel_to = to;
        end
    endtask

    task automatic advance(input longint at, input bit edge_like);
        longint start;
        if (armed && at >= gate_start + (FULL - 2) * CLOCK_PS) begin
            check(!edge_like || at > gate_start + (FULL + 3) * CLOCK_PS + MARGIN_PS, current, at,
                  "stimulus: osc rise or control too close to the overflow");
            start = gate_start;
            expect_valid(start + (FULL + 2) * CLOCK_PS, start + (FULL + 3) * CLOCK_PS, start, -1, -1, -1,
                         1'b1, threshold, position);
            overflows++;
            armed = 1'b0;
            position = 0;
            dropped_start = -1;
            if (threshold) begin
                skip = 1'b1;
                move_gsel(1'b0, start + (FULL + 2) * CLOCK_PS + 1, start + (FULL + 3) * CLOCK_PS);
            end
        end
    endtask

    task automatic reference_rise(input longint at);
        int  next_position;
        bit  next_g2;

        if (rst_n !== 1'b1)
            return;
        check(at - last_control > MARGIN_PS, current, at, "stimulus: osc rise too close to a control change");
        check(gsel === threshold, current, at, $sformatf("gsel %b at an osc rise, %b expected", gsel, threshold));

        if (!armed) begin
            if (skip) begin
                skip = 1'b0;
                dropped_start = at;
                return;
            end
            armed = 1'b1;
            gate_start = at;
            chain_start = at;
            periods_seen = 0;
            return;
        end

        periods_seen++;
        if (periods_seen != periods_wanted)
            return;

        check(last_gsel_change < gate_start, current, at,
              $sformatf("gsel changed at %0.6f us inside the gate from %0.6f us",
                        last_gsel_change / 1.0e6, gate_start / 1.0e6));
        expect_valid(at + 2 * CLOCK_PS, at + 3 * CLOCK_PS, gate_start, at, chain_start, dropped_start,
                     1'b0, threshold, position);
        gates++;
        dropped_start = -1;

        next_position = dual_on ? (position + 1) % 4 : 0;
        next_g2 = dual_on && g2_at(next_position);
        position = next_position;
        if (next_g2 != threshold) begin
            move_gsel(next_g2, at + 2 * CLOCK_PS + 1, at + 3 * CLOCK_PS);
            armed = 1'b0;
            dropped_start = at;
        end else begin
            gate_start = at;
            periods_seen = 0;
        end
    endtask

    task automatic reference_control(input longint at);
        check(last_rise < 0 || at - last_rise > MARGIN_PS, current, at, "stimulus: control change too close to an osc rise");
        last_control = at;
        armed = 1'b0;
        position = 0;
        dropped_start = -1;
        if (rst_n !== 1'b1) begin
            skip = 1'b0;
            move_gsel(1'b0, at, at);
        end else if (threshold) begin
            skip = 1'b1;
            move_gsel(1'b0, at + 2 * CLOCK_PS + 1, at + 3 * CLOCK_PS);
        end
    endtask

    // gsel monitor
    always @(gsel) begin
        longint at;
        at = $time;
        if (rst_n === 1'b1 || gsel_to >= at) begin
            check(at >= gsel_from && at <= gsel_to && gsel === threshold, current, at,
                  $sformatf("gsel moved to %b, not at the end of a gate, a restart or a reset", gsel));
            last_gsel_change = at;
        end
        gsel_to = -1;
    end

    // valid monitor
    longint valid_rose = -1;
    longint last_valid = -1;
    bit     chain_ok = 1'b0;
    longint chain_sum = 0;
    longint chain_end = -1;

    task automatic observe(input longint at);
        longint span, low, high;
        int which, pos;

        valids++;
        case_valids[current]++;
        report_missing(at);
        if (expect_from.size() == 0 || at <= expect_from[0]) begin
            check(1'b0, current, at, $sformatf("valid with code %0d ovf %b and no complete gate behind it", code, ovf));
            return;
        end

        which = expect_case[0];
        pos = expect_pos[0];
        check(valid === 1'b1, which, at, "valid unknown");
        check(tag_g2 === expect_g2[0] && tag_pos === pos[1:0], which, at,
              $sformatf("tags G%0d position %0d, G%0d position %0d expected",
                        tag_g2 === 1'b1 ? 2 : 1, tag_pos, expect_g2[0] ? 2 : 1, expect_pos[0]));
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
            if (expect_dropped[0] >= 0)
                check(!$isunknown(code) && code < floor_count(expect_end[0] - expect_dropped[0]), which, at,
                      $sformatf("code %0d counts the dropped period from %0.6f us, where gsel changed or a restart left",
                                code, expect_dropped[0] / 1.0e6));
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

    always @(code or tag_g2 or tag_pos) begin
        #1;
        if (rst_n === 1'b1)
            check(last_valid == $time - 1, current, $time, "code or tags moved without valid");
    end

    // oscillator
    // Each half period runs at the slope of the threshold in effect, so a change of gsel part-way
    // through a half finishes it at the new threshold's pace. A half that carries a control change
    // is stretched to keep it clear of both rises, and its length is fixed when it starts.
    real half_high[2];
    real half_low[2];

    function automatic longint off_clock_edge(input longint at);
        return ((at - FIRST_EDGE_PS) % CLOCK_PS == 0) ? at + 1 : at;
    endfunction

    function automatic real half_length(input bit high, input bit g2, input real scale);
        return (high ? half_high[g2] : half_low[g2]) * scale;
    endfunction

    task automatic wait_until(input longint at, input bit edge_like);
        advance(at, edge_like);
        #(at - $time);
    endtask

    task automatic set_osc(input bit value);
        if (value) begin
            check(last_fall < 0 || $time - last_fall >= 2 * CLOCK_PS, current, $time, "stimulus: osc low for less than two cycles");
            osc = 1'b1;
            reference_rise($time);
            last_rise = $time;
        end else begin
            check($time - last_rise >= 2 * CLOCK_PS, current, $time, "stimulus: osc high for less than two cycles");
            osc = 1'b0;
            last_fall = $time;
        end
        events++;
    endtask

    task automatic apply_control(input string signal, input int value);
        if (signal == "rst") begin
            if (value != 0 && value != 1)
                stop($sformatf("rst_n set to %0d", value));
            rst_n = value[0];
            reference_control($time);
        end else if (signal == "nsel") begin
            if (value < 0 || value > 3)
                stop($sformatf("nsel set to %0d", value));
            if (value[1:0] != nsel) begin
                nsel = value[1:0];
                reference_control($time);
            end
            periods_wanted = periods_for(nsel);
        end else if (signal == "dual") begin
            if (value != 0 && value != 1)
                stop($sformatf("dual set to %0d", value));
            if (value[0] != dual) begin
                dual = value[0];
                reference_control($time);
            end
            dual_on = dual;
        end else begin
            stop($sformatf("unknown control %s", signal));
        end
    endtask

    task automatic free_half(input bit high, input real scale);
        real    progress;
        real    length;
        longint start, finish;

        progress = 0.0;
        forever begin
            length = half_length(high, gsel === 1'b1, scale);
            start = $time;
            finish = off_clock_edge(start + longint'((1.0 - progress) * length));
            if (finish <= start)
                finish = start + 1;
            advance(finish, 1'b0);
            fork
                #(finish - start);
                @(gsel);
            join_any
            disable fork;
            if ($time >= finish)
                break;
            progress += ($time - start) / length;
        end
    endtask

    task automatic held_half(input bit high, input real scale, input string signal, input int value);
        longint start, length;

        start = $time;
        length = longint'(half_length(high, gsel === 1'b1, scale));
        if (length < 2 * GAP_PS)
            length = 2 * GAP_PS;
        wait_until(off_clock_edge(start + length / 2), 1'b1);
        apply_control(signal, value);
        wait_until(off_clock_edge(start + length), 1'b0);
    endtask

    // controls waiting for the next period, one for each phase
    string high_signal = "";
    string low_signal = "";
    int    high_value = 0;
    int    low_value = 0;

    task automatic period(input real scale);
        wait_until(off_clock_edge($time), 1'b1);
        set_osc(1'b1);
        if (high_signal != "")
            held_half(1'b1, scale, high_signal, high_value);
        else
            free_half(1'b1, scale);
        set_osc(1'b0);
        if (low_signal != "")
            held_half(1'b0, scale, low_signal, low_value);
        else
            free_half(1'b0, scale);
        high_signal = "";
        low_signal = "";
    endtask

    // one period that outlasts the overflow of the gate in progress, as an open sensor would
    task automatic stall();
        longint resume, high;

        wait_until(off_clock_edge($time), 1'b1);
        set_osc(1'b1);
        if (!armed)
            stop("an overflow asked for with no gate in progress");
        resume = gate_start + (FULL + 3) * CLOCK_PS + 2 * GAP_PS;
        high = longint'(half_length(1'b1, gsel === 1'b1, 1.0));
        if (high > (resume - $time) / 2)
            high = (resume - $time) / 2;
        wait_until(off_clock_edge($time + high), 1'b0);
        set_osc(1'b0);
        wait_until(off_clock_edge(resume), 1'b0);
    endtask

    // stimulus
    initial begin
        string  path, op, text;
        real    values[4];
        real    scale;
        longint at;
        int     file, got, count, lines, value;

        case_names.push_back("start");
        case_valids.push_back(0);
        case_checks.push_back(0);
        case_failures.push_back(0);

        if (!$value$plusargs("stimulus=%s", path))
            stop("no +stimulus= file given");
        file = $fopen(path, "r");
        if (file == 0)
            stop($sformatf("can't open %s", path));

        lines = 0;
        forever begin
            got = $fscanf(file, "%s", op);
            lines++;
            if (got != 1)
                stop($sformatf("stimulus line %0d unreadable", lines));

            if (op == "start") begin
                got = $fscanf(file, "%d", at);
                if (got != 1 || at < $time)
                    stop($sformatf("stimulus line %0d has no start time", lines));
                #(at - $time);
            end else if (op == "case") begin
                got = $fscanf(file, "%s", text);
                if (got != 1)
                    stop($sformatf("stimulus line %0d has no case name", lines));
                case_names.push_back(text);
                case_valids.push_back(0);
                case_checks.push_back(0);
                case_failures.push_back(0);
                current = case_names.size() - 1;
            end else if (op == "row") begin
                foreach (values[i]) begin
                    got = $fscanf(file, "%f", values[i]);
                    if (got != 1 || !(values[i] >= 2 * CLOCK_PS))
                        stop($sformatf("stimulus line %0d has a phase shorter than two cycles", lines));
                end
                half_high[0] = values[0];
                half_low[0] = values[1];
                half_high[1] = values[2];
                half_low[1] = values[3];
            end else if (op == "high" || op == "low") begin
                got = $fscanf(file, "%s %d", text, value);
                if (got != 2)
                    stop($sformatf("stimulus line %0d has no control and value", lines));
                if (op == "high") begin
                    high_signal = text;
                    high_value = value;
                end else begin
                    low_signal = text;
                    low_value = value;
                end
            end else if (op == "period") begin
                got = $fscanf(file, "%d %f", count, scale);
                if (got != 2 || count < 1 || !(scale > 0.5 && scale < 2.0))
                    stop($sformatf("stimulus line %0d has no count and scale", lines));
                if (half_high[0] == 0.0)
                    stop($sformatf("stimulus line %0d runs periods before any row", lines));
                repeat (count) period(scale);
            end else if (op == "overflow") begin
                stall();
            end else if (op == "end") begin
                wait_until($time + GAP_PS, 1'b0);
                #(SETTLE_PS);
                report_missing($time + 1);
                check(valid === 1'b0 && valid_rose < 0, current, $time, "valid still high at the end");
                foreach (case_names[i])
                    $display("case %s valids %0d checks %0d failures %0d", case_names[i], case_valids[i],
                             case_checks[i], case_failures[i]);
                $display("counter_tb lines = %0d", lines);
                $display("counter_tb edges = %0d", events);
                $display("counter_tb simulated_us = %0d", $time / 1000000);
                $display("counter_tb gates = %0d", gates);
                $display("counter_tb overflows = %0d", overflows);
                $display("counter_tb valids = %0d", valids);
                $display("counter_tb checks = %0d", checks);
                $display("counter_tb failures = %0d", failures);
                $display("counter_tb end");
                $finish(0);
            end else begin
                stop($sformatf("stimulus line %0d has the unknown event %s", lines, op));
            end
        end
    end

endmodule
