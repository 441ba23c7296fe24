`timescale 1ns / 1ps

module rdc_counter #(
    parameter int WIDTH = 24
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [1:0]       nsel,
    input  logic             osc,
    output logic [WIDTH-1:0] code,
    output logic             valid,
    output logic             ovf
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

    // gate length, nsel registered twice
    logic [1:0] nsel_meta, nsel_sync, nsel_used;
    logic [4:0] periods_wanted;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            nsel_meta <= 2'd0;
            nsel_sync <= 2'd0;
        end else begin
            nsel_meta <= nsel;
            nsel_sync <= nsel_meta;
        end
    end

    always_comb begin
        case (nsel_used)
            2'd0:    periods_wanted = 5'd1;
            2'd1:    periods_wanted = 5'd4;
            default: periods_wanted = 5'd16;
        endcase
    end

    // gate
    // armed is low after reset, a change of nsel or an overflow, so the count
    // starts only at the next real rising edge and valid follows a complete gate.
    logic             armed;
    logic [4:0]       periods;
    logic [WIDTH-1:0] count;
    logic             last_period;

    assign last_period = (periods + 5'd1 == periods_wanted);

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            nsel_used <= 2'd0;
            armed     <= 1'b0;
            periods   <= 5'd0;
            count     <= '0;
            code      <= '0;
            valid     <= 1'b0;
            ovf       <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (nsel_sync != nsel_used) begin
                nsel_used <= nsel_sync;
                armed     <= 1'b0;
                periods   <= 5'd0;
                count     <= '0;
            end else if (!armed) begin
                if (rise) begin
                    armed   <= 1'b1;
                    periods <= 5'd0;
                    count   <= {{(WIDTH - 1){1'b0}}, 1'b1};
                end
            end else if (rise && last_period) begin
                // a gate that ends on the last count reads all ones, the overflow code
                code    <= count;
                valid   <= 1'b1;
                ovf     <= (count == FULL);
                periods <= 5'd0;
                count   <= {{(WIDTH - 1){1'b0}}, 1'b1};
            end else if (count == FULL) begin
                code    <= FULL;
                valid   <= 1'b1;
                ovf     <= 1'b1;
                armed   <= 1'b0;
                periods <= 5'd0;
                count   <= '0;
            end else begin
                if (rise) periods <= periods + 5'd1;
                count <= count + 1'b1;
            end
        end
    end

endmodule
