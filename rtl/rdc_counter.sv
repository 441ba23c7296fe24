`timescale 1ns / 1ps

module rdc_counter #(
    parameter int WIDTH = 24
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [1:0]       nsel,
    input  logic             dual,
    input  logic             osc,
    output logic [WIDTH-1:0] code,
    output logic             valid,
    output logic             ovf,
    output logic             gsel,
    output logic             tag_g2,
    output logic [1:0]       tag_pos
);

    localparam logic [WIDTH-1:0] FULL = '1;

    // reset synchroniser
    logic rst_meta_n, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // osc synchroniser and edge detect
    // The flip-flops reset to 1, so osc high at release is not taken for a rising edge.
    logic osc_meta, osc_sync, osc_last;
    logic rise;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            osc_meta <= 1'b1;
            osc_sync <= 1'b1;
            osc_last <= 1'b1;
        end else begin
            osc_meta <= osc;
            osc_sync <= osc_meta;
            osc_last <= osc_sync;
        end
    end

    assign rise = osc_sync & ~osc_last;

    // gate length and mode, each registered twice
    logic [1:0] nsel_meta, nsel_sync, nsel_used;
    logic       dual_meta, dual_sync, dual_used;
    logic [5:0] periods_last;
    logic       restart;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            nsel_meta <= 2'd0;
            nsel_sync <= 2'd0;
            dual_meta <= 1'b0;
            dual_sync <= 1'b0;
        end else begin
            nsel_meta <= nsel;
            nsel_sync <= nsel_meta;
            dual_meta <= dual;
            dual_sync <= dual_meta;
        end
    end

    always_comb begin
        case (nsel_used)
            2'd0:    periods_last = 6'd0;
            2'd1:    periods_last = 6'd3;
            2'd2:    periods_last = 6'd15;
            default: periods_last = 6'd63;
        endcase
    end

    assign restart = (nsel_sync != nsel_used) || (dual_sync != dual_used);

    // threshold of the next gate
    // The group runs G1, G2, G2, G1, so positions 1 and 2 are at G2.
    logic [1:0] position, next_position;
    logic       next_g2;

    assign next_position = dual_used ? position + 2'd1 : 2'd0;
    assign next_g2 = next_position[1] ^ next_position[0];

    // gate
    // armed is low after reset, a change of nsel or dual, an overflow and a change of gsel, so the
    // count starts only at a later real rising edge and valid follows a complete gate. The period
    // that begins at a gsel change mixes both thresholds and is never counted. A restart that
    // changes gsel also sets skip, which drops one more period, because the first rise detected
    // after the change may have happened a cycle or two before it.
    logic             armed;
    logic             skip;
    logic [5:0]       periods;
    logic [WIDTH-1:0] count;
    logic             last_period;
    logic             overflow;

    assign last_period = (periods == periods_last);
    assign overflow = (count == FULL);

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            nsel_used <= 2'd0;
            dual_used <= 1'b0;
            position  <= 2'd0;
            gsel      <= 1'b0;
            armed     <= 1'b0;
            skip      <= 1'b0;
            periods   <= 6'd0;
            count     <= '0;
            code      <= '0;
            valid     <= 1'b0;
            ovf       <= 1'b0;
            tag_g2    <= 1'b0;
            tag_pos   <= 2'd0;
        end else begin
            valid <= 1'b0;

            if (restart) begin
                // a skip still pending is kept, as its rise may not have been seen yet
                nsel_used <= nsel_sync;
                dual_used <= dual_sync;
                position  <= 2'd0;
                gsel      <= 1'b0;
                armed     <= 1'b0;
                skip      <= skip | gsel;
                periods   <= 6'd0;
                count     <= '0;
            end else if (!armed) begin
                if (rise && skip) begin
                    skip <= 1'b0;
                end else if (rise) begin
                    armed   <= 1'b1;
                    periods <= 6'd0;
                    count   <= {{(WIDTH - 1){1'b0}}, 1'b1};
                end
            end else if (rise && last_period && !(dual_used && overflow)) begin
                // A gate that ends on the last count reads all ones, the overflow code. In the
                // two-threshold mode it takes the overflow branch instead, so that the group restarts.
                code     <= count;
                valid    <= 1'b1;
                ovf      <= overflow;
                tag_g2   <= gsel;
                tag_pos  <= position;
                position <= next_position;
                gsel     <= next_g2;
                periods  <= 6'd0;
                if (next_g2 != gsel) begin
                    armed <= 1'b0;
                    count <= '0;
                end else begin
                    count <= {{(WIDTH - 1){1'b0}}, 1'b1};
                end
            end else if (overflow) begin
                code     <= FULL;
                valid    <= 1'b1;
                ovf      <= 1'b1;
                tag_g2   <= gsel;
                tag_pos  <= position;
                position <= 2'd0;
                gsel     <= 1'b0;
                armed    <= 1'b0;
                skip     <= gsel;
                periods  <= 6'd0;
                count    <= '0;
            end else begin
                if (rise) periods <= periods + 6'd1;
                count <= count + 1'b1;
            end
        end
    end

endmodule
