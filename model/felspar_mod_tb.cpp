// drives the model from the command line and writes dout and x1 a clock after the warm-up
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vfelspar_mod.h"
#include "verilated.h"

namespace {

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "felspar_mod_tb: %s\n", message.c_str());
    std::exit(2);
}

const char* value_of(int& index, int argc, char** argv) {
    if (index + 1 >= argc) fail(std::string("no value after ") + argv[index]);
    return argv[++index];
}

double number(const char* text) {
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) fail(std::string("not a number: ") + text);
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    double amplitude = 0.5;
    double dc = 0.0;
    bool use_dc = false;
    long tone_bin = 103;
    long points = 65536;
    long warmup = 1024;
    long reset_clocks = 1;
    long seed = 1;
    const char* input_path = nullptr;
    const char* bits_path = nullptr;
    const char* x1_path = nullptr;
    const char* x2_path = nullptr;

    for (int i = 1; i < argc; i++) {
        const char* option = argv[i];
        if (!std::strcmp(option, "--amplitude")) amplitude = number(value_of(i, argc, argv));
        else if (!std::strcmp(option, "--bin")) tone_bin = std::lround(number(value_of(i, argc, argv)));
        else if (!std::strcmp(option, "--points")) points = std::lround(number(value_of(i, argc, argv)));
        else if (!std::strcmp(option, "--warmup")) warmup = std::lround(number(value_of(i, argc, argv)));
        else if (!std::strcmp(option, "--reset")) reset_clocks = std::lround(number(value_of(i, argc, argv)));
        else if (!std::strcmp(option, "--seed")) seed = std::lround(number(value_of(i, argc, argv)));
        else if (!std::strcmp(option, "--dc")) { dc = number(value_of(i, argc, argv)); use_dc = true; }
        else if (!std::strcmp(option, "--input")) input_path = value_of(i, argc, argv);
        else if (!std::strcmp(option, "--bits")) bits_path = value_of(i, argc, argv);
        else if (!std::strcmp(option, "--x1")) x1_path = value_of(i, argc, argv);
        else if (!std::strcmp(option, "--x2")) x2_path = value_of(i, argc, argv);
        else fail(std::string("unknown option ") + option);
    }
    if (points < 1 || warmup < 0 || reset_clocks < 1) fail("points, warmup and reset out of range");
    if (seed < 0 || seed > 0xffffffffL) fail("seed out of range");

    std::FILE* input = nullptr;
    if (input_path && !(input = std::fopen(input_path, "r"))) fail(std::string("cannot read ") + input_path);
    std::FILE* bits = nullptr;
    if (bits_path && !(bits = std::fopen(bits_path, "w"))) fail(std::string("cannot write ") + bits_path);
    std::FILE* x1 = nullptr;
    if (x1_path && !(x1 = std::fopen(x1_path, "w"))) fail(std::string("cannot write ") + x1_path);
    std::FILE* x2 = nullptr;
    if (x2_path && !(x2 = std::fopen(x2_path, "w"))) fail(std::string("cannot write ") + x2_path);

    auto context = std::make_unique<VerilatedContext>();
    auto model = std::make_unique<Vfelspar_mod>(context.get());

    auto clock = [&]() {
        model->clk = 1;
        model->eval();
        model->clk = 0;
        model->eval();
    };

    model->clk = 0;
    model->rst = 1;
    model->seed = static_cast<uint32_t>(seed);
    model->u = 0.0;
    model->eval();
    for (long n = 0; n < reset_clocks; n++) clock();
    model->rst = 0;

    for (long n = 0; n < warmup + points; n++) {
        if (input) {
            double sample;
            if (std::fscanf(input, "%lf", &sample) != 1) fail("input ends after " + std::to_string(n) + " samples");
            model->u = sample;
        } else if (use_dc) {
            model->u = dc;
        } else {
            model->u = amplitude * std::sin(2.0 * M_PI * double(tone_bin) * double(n) / double(points));
        }
        clock();
        if (n >= warmup) {
            if (bits) std::fprintf(bits, "%d\n", int(model->dout));
            if (x1) std::fprintf(x1, "%.9e\n", model->x1);
            if (x2) std::fprintf(x2, "%.9e\n", model->x2);
        }
    }

    model->final();
    for (std::FILE* file : {input, bits, x1, x2})
        if (file && std::fclose(file) != 0) fail("cannot close an output file");
    return 0;
}
