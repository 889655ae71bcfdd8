`timescale 1ns/1ps

module seq_flags (
    input  logic    vdda,
    input  logic    bias_en,
    input  logic    startup_en,
    input  logic    core_fault,
    input  realtime avdd_delay,
    input  realtime core_delay,
    output logic    avdd_ok,
    output logic    core_ok
);

    int unsigned avdd_epoch = 0;
    int unsigned core_epoch = 0;

    initial begin
        avdd_ok = 1'b0;
        core_ok = 1'b0;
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

endmodule
