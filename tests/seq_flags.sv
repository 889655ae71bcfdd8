`timescale 1ns/1ps

module seq_flags (
    input  logic       vdda,
    input  logic       bias_en,
    input  logic       startup_en,
    input  logic       core_fault,
    input  realtime    avdd_delay,
    input  realtime    core_delay,
    input  logic [3:0] code,
    input  logic       half,
    input  logic       cmp_en,
    input  int         compare_mode,
    input  real        reference,
    input  realtime    compare_delay,
    input  realtime    alternate_period,
    output logic       avdd_ok,
    output logic       core_ok,
    output logic       cmp
);

    // compare_mode values
    localparam int THRESHOLD   = 0;
    localparam int ALWAYS_HIGH = 1;
    localparam int ALWAYS_LOW  = 2;
    localparam int ALTERNATING = 3;

    int unsigned avdd_epoch = 0;
    int unsigned core_epoch = 0;
    int unsigned compare_epoch = 0;
    int unsigned flip_epoch = 0;
    logic        flip = 1'b1;

    initial begin
        avdd_ok = 1'b0;
        core_ok = 1'b0;
        cmp = 1'b0;
    end

    // a rise is dropped if its cause went away while it was pending
    task automatic raise_avdd(input int unsigned epoch);
        #(avdd_delay);
        if (epoch == avdd_epoch)
            avdd_ok = 1'b1;
    endtask

    task automatic raise_core(input int unsigned epoch);
        #(core_delay);
        if (epoch == core_epoch)
            core_ok = 1'b1;
    endtask

    always @(vdda) begin
        avdd_epoch++;
        if (vdda !== 1'b1)
            avdd_ok = 1'b0;
        else
            fork
                raise_avdd(avdd_epoch);
            join_none
    end

    // core_fault pulls core_ok low, as a core that loses its current would
    always @(bias_en, startup_en, core_fault) begin
        if (bias_en !== 1'b1 || core_fault !== 1'b0) begin
            core_epoch++;
            core_ok = 1'b0;
        end else if (startup_en === 1'b1 && core_ok !== 1'b1) begin
            core_epoch++;
            fork
                raise_core(core_epoch);
            join_none
        end
    end

    // comparator
    // The threshold comparator weighs the output copy at code + half/2 units against the
    // reference, and reads low while it is off or the core has no current.
    function automatic logic compared();
        case (compare_mode)
            ALWAYS_HIGH: return 1'b1;
            ALWAYS_LOW:  return 1'b0;
            ALTERNATING: return flip;
            default:     return cmp_en === 1'b1 && core_ok === 1'b1
                                && code + (half === 1'b1 ? 0.5 : 0.0) > reference;
        endcase
    endfunction

    // the comparator answers compare_delay after its last input change
    task automatic settle_compare(input int unsigned epoch);
        #(compare_delay);
        if (epoch == compare_epoch)
            cmp = compared();
    endtask

    always @(code, half, cmp_en, core_ok, compare_mode, reference, flip) begin
        compare_epoch++;
        fork
            settle_compare(compare_epoch);
        join_none
    end

    // the alternating comparator starts high at each rise of half and flips every period
    task automatic alternate(input int unsigned epoch);
        while (epoch == flip_epoch) begin
            #(alternate_period);
            if (epoch == flip_epoch)
                flip = ~flip;
        end
    endtask

    always @(half) begin
        flip_epoch++;
        flip = 1'b1;
        if (half === 1'b1)
            fork
                alternate(flip_epoch);
            join_none
    end

endmodule
