#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>
#include <vector>

#include "Vneptic_model.h"
#include "verilated.h"

static std::string plusarg(int argc, char** argv, const char* name) {
    std::string prefix = std::string("+") + name + "=";
    for (int i = 1; i < argc; i++)
        if (std::strncmp(argv[i], prefix.c_str(), prefix.size()) == 0)
            return argv[i] + prefix.size();
    return "";
}

// a mode pin: 0 when absent, and only 0 or 1 when given
static bool mode_pin(int argc, char** argv, const char* name, int* value) {
    std::string prefix = std::string("+") + name + "=";
    *value = 0;
    for (int i = 1; i < argc; i++) {
        if (std::strncmp(argv[i], prefix.c_str(), prefix.size()) != 0)
            continue;
        std::string text = argv[i] + prefix.size();
        if (text != "0" && text != "1")
            return false;
        *value = text == "1";
    }
    return true;
}

int main(int argc, char** argv) {
    std::string path = plusarg(argc, argv, "inputs");
    std::string fast_text = plusarg(argc, argv, "fast");
    int filt, chop;
    bool pins_read = mode_pin(argc, argv, "filt", &filt) && mode_pin(argc, argv, "chop", &chop);
    if (path.empty() || (fast_text != "0" && fast_text != "1") || !pins_read) {
        std::fprintf(stderr, "usage: %s +inputs=FILE +fast=0|1 [+filt=0|1] [+chop=0|1] [+PARAMETER=VALUE ...]\n",
                     argv[0]);
        return 2;
    }
    int fast = fast_text == "1";
    int cycles = fast ? 32 : 128;

    // one input a line, in VREF
    std::vector<double> inputs;
    FILE* file = std::fopen(path.c_str(), "r");
    if (!file) {
        std::fprintf(stderr, "cannot read %s\n", path.c_str());
        return 2;
    }
    double value;
    int read;
    while ((read = std::fscanf(file, "%lf", &value)) == 1)
        inputs.push_back(value);
    bool garbled = read != EOF;
    std::fclose(file);
    if (garbled || inputs.empty()) {
        std::fprintf(stderr, "%s holds no list of inputs\n", path.c_str());
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vneptic_model>(context.get());

    auto tick = [&]() {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
    };

    top->clk = 0;
    top->rst_n = 0;
    top->start = 0;
    top->fast = fast;
    top->filt = filt;
    top->chop = chop;
    top->u = 0;
    top->eval();
    for (int n = 0; n < 3; n++)
        tick();
    top->rst_n = 1;
    tick();

    for (double u : inputs) {
        uint64_t bits;
        std::memcpy(&bits, &u, sizeof bits);
        top->u = bits;
        top->start = 1;
        tick();
        top->start = 0;

        int waited = 0;
        while (!top->drdy && waited < cycles + 8) {
            tick();
            waited++;
        }
        if (!top->drdy) {
            std::fprintf(stderr, "no result %d cycles after start at u = %.17g\n", waited, u);
            return 1;
        }
        std::printf("%.17g %d %d\n", u, (int)(int16_t)top->dout, (int)top->ovr);
    }
    std::printf("conversions = %zu\n", inputs.size());

    top->final();
    return 0;
}
