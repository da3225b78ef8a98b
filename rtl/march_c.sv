// March C- self-test controller for the 64x4 passram macro.
// It runs {either w0; up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); either r0} over all
// 64 words once for each data background 0000, 0101 and 0011, issuing one access a cycle on
// registered CE, WE, A and D. Each read is compared with Q on the edge after the macro samples it,
// and the first mismatch latches fail, its address and the differing bits until the next start.

module march_c (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    output logic       ce,
    output logic       we,
    output logic [5:0] a,
    output logic [3:0] d,
    input  logic [3:0] q,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [5:0] fail_addr,
    output logic [3:0] fail_bits
);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] RUN   = 2'd1;
    localparam logic [1:0] DRAIN = 2'd2;

    localparam logic READ  = 1'b0;
    localparam logic WRITE = 1'b1;

    localparam logic [2:0] LAST_ELEMENT    = 3'd5;
    localparam logic [1:0] LAST_BACKGROUND = 2'd2;

    logic [1:0] state;
    logic [2:0] element;
    logic       phase;
    logic [5:0] address;
    logic [1:0] background;
    logic       drain_count;

    logic [3:0] expected;
    logic       compare_valid;
    logic [5:0] compare_addr;
    logic [3:0] compare_data;

    // element order and polarity
    function automatic logic first_phase(input logic [2:0] e);
        return (e == 3'd0) ? WRITE : READ;
    endfunction

    function automatic logic descending(input logic [2:0] e);
        return (e == 3'd3) || (e == 3'd4);
    endfunction

    function automatic logic read_inverse(input logic [2:0] e);
        return (e == 3'd2) || (e == 3'd4);
    endfunction

    function automatic logic write_inverse(input logic [2:0] e);
        return (e == 3'd1) || (e == 3'd3);
    endfunction

    function automatic logic [3:0] pattern(input logic [1:0] b);
        case (b)
            2'd1:    return 4'b0101;
            2'd2:    return 4'b0011;
            default: return 4'b0000;
        endcase
    endfunction

    // operation issued this cycle
    logic       op_write;
    logic [3:0] op_data;
    logic       last_at_address;
    logic       last_address;

    always_comb begin
        op_write        = phase;
        op_data         = pattern(background)
                        ^ {4{op_write ? write_inverse(element) : read_inverse(element)}};
        last_at_address = (phase == WRITE) || (element == LAST_ELEMENT);
        last_address    = descending(element) ? (address == 6'd0) : (address == 6'd63);
    end

    // sequencer and access outputs
    always_ff @(posedge clk) begin
        if (rst) begin
            state       <= IDLE;
            element     <= 3'd0;
            phase       <= WRITE;
            address     <= 6'd0;
            background  <= 2'd0;
            drain_count <= 1'b0;
            ce          <= 1'b0;
            we          <= 1'b0;
            a           <= 6'd0;
            d           <= 4'd0;
            expected    <= 4'd0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    ce <= 1'b0;
                    we <= 1'b0;
                    if (start) begin
                        state      <= RUN;
                        element    <= 3'd0;
                        phase      <= first_phase(3'd0);
                        address    <= 6'd0;
                        background <= 2'd0;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                    end
                end

                RUN: begin
                    ce       <= 1'b1;
                    we       <= op_write;
                    a        <= address;
                    d        <= op_write ? op_data : 4'd0;
                    expected <= op_data;

                    if (!last_at_address) begin
                        phase <= WRITE;
                    end else if (!last_address) begin
                        phase   <= first_phase(element);
                        address <= descending(element) ? address - 6'd1 : address + 6'd1;
                    end else if (element != LAST_ELEMENT) begin
                        element <= element + 3'd1;
                        phase   <= first_phase(element + 3'd1);
                        address <= descending(element + 3'd1) ? 6'd63 : 6'd0;
                    end else if (background != LAST_BACKGROUND) begin
                        background <= background + 2'd1;
                        element    <= 3'd0;
                        phase      <= first_phase(3'd0);
                        address    <= 6'd0;
                    end else begin
                        state       <= DRAIN;
                        drain_count <= 1'b0;
                    end
                end

                // The last read is compared two edges after it leaves the outputs, so done waits for it.
                DRAIN: begin
                    ce          <= 1'b0;
                    we          <= 1'b0;
                    drain_count <= 1'b1;
                    if (drain_count) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // read compare
    always_ff @(posedge clk) begin
        if (rst) begin
            compare_valid <= 1'b0;
            compare_addr  <= 6'd0;
            compare_data  <= 4'd0;
            fail          <= 1'b0;
            fail_addr     <= 6'd0;
            fail_bits     <= 4'd0;
        end else begin
            compare_valid <= busy && ce && !we;
            compare_addr  <= a;
            compare_data  <= expected;

            if (state == IDLE && start) begin
                fail      <= 1'b0;
                fail_addr <= 6'd0;
                fail_bits <= 4'd0;
            end else if (compare_valid && !fail && (q != compare_data)) begin
                fail      <= 1'b1;
                fail_addr <= compare_addr;
                fail_bits <= q ^ compare_data;
            end
        end
    end

endmodule
