#include "Vklaxon_hold.h"
#include "Vklaxon_hold_klaxon_hold.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>

namespace {

const double PERIOD = 200e-9;
const double VCM = 0.9;
const double FULL_SCALE_SIDE = 0.3;

// mid-edge instants of the testbench clocks
const double P1_RISE = 0.5e-9, P1_FALL = 97.5e-9;
const double P1E_RISE = 0.5e-9, P1E_FALL = 95.5e-9;
const double P2_RISE = 100.5e-9, P2_FALL = 197.5e-9;
const double SAMPLE = 195.5e-9;

struct Options {
    long periods = 0;
    long tone = 0;
    double level = 0.0;
    bool noise = false;
    long skip = 6;
    double ripple = 0.0;
    long ripple_bin = 0;
    double vdd = Vklaxon_hold_klaxon_hold::SUPPLY_NOMINAL;
    std::string out;
};

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "harness: %s\n", message.c_str());
    std::exit(2);
}

double number(const char* text, const char* name) {
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end || !std::isfinite(value)) fail(std::string("bad value for ") + name + ": " + text);
    return value;
}

long whole(const char* text, const char* name) {
    char* end = nullptr;
    long value = std::strtol(text, &end, 10);
    if (end == text || *end) fail(std::string("bad count for ") + name + ": " + text);
    return value;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string name = argv[i];
        if (name == "--noise") { options.noise = true; continue; }
        if (i + 1 >= argc) fail("no value after " + name);
        const char* value = argv[++i];
        if (name == "--periods") options.periods = whole(value, "--periods");
        else if (name == "--bin") options.tone = whole(value, "--bin");
        else if (name == "--level") options.level = number(value, "--level");
        else if (name == "--skip") options.skip = whole(value, "--skip");
        else if (name == "--ripple") options.ripple = number(value, "--ripple");
        else if (name == "--ripple-bin") options.ripple_bin = whole(value, "--ripple-bin");
        else if (name == "--vdd") options.vdd = number(value, "--vdd");
        else if (name == "--out") options.out = value;
        else fail("unknown option " + name);
    }
    if (options.periods < 2) fail("--periods must be 2 or more");
    if (options.tone < 1 || 2 * options.tone >= options.periods) fail("--bin must lie between 1 and half of --periods");
    if (options.skip < 0) fail("--skip must not be negative");
    if (options.ripple != 0.0 && (options.ripple_bin < 1 || 2 * options.ripple_bin >= options.periods))
        fail("--ripple-bin must lie between 1 and half of --periods");
    if (options.out.empty()) fail("--out is required");
    return options;
}

// every clock edge and the sample instant must fall on a tick
long ticks(double instant, double step) {
    double count = instant / step;
    long rounded = std::lround(count);
    if (std::fabs(count - rounded) > 1e-6) fail("the instant " + std::to_string(instant) + " s is not a whole number of steps");
    return rounded;
}

// phase in cycles from whole numbers, so a long record keeps its coherence
double cycles(long tone, long periods, int64_t tick, int64_t per_period) {
    int64_t span = static_cast<int64_t>(periods) * per_period;
    return static_cast<double>((static_cast<int64_t>(tone) * tick) % span) / static_cast<double>(span);
}

}  // namespace

int main(int argc, char** argv) {
    Options options = parse(argc, argv);
    const double step = Vklaxon_hold_klaxon_hold::STEP;
    const int64_t per_period = ticks(PERIOD, step);
    const long p1_rise = ticks(P1_RISE, step), p1_fall = ticks(P1_FALL, step);
    const long p1e_rise = ticks(P1E_RISE, step), p1e_fall = ticks(P1E_FALL, step);
    const long p2_rise = ticks(P2_RISE, step), p2_fall = ticks(P2_FALL, step);
    const long sample = ticks(SAMPLE, step);
    const double amplitude = FULL_SCALE_SIDE * std::pow(10.0, options.level / 20.0);
    const double two_pi = 2.0 * M_PI;

    FILE* out = std::fopen(options.out.c_str(), "w");
    if (!out) fail("can't write " + options.out);
    std::fprintf(out, "# periods %ld bin %ld level_dbfs %.9g noise %s skip %ld ripple_v %.9g ripple_bin %ld vdd_v %.9g step_s %.9g\n",
                 options.periods, options.tone, options.level, options.noise ? "on" : "off", options.skip, options.ripple,
                 options.ripple_bin, options.vdd, step);

    Vklaxon_hold model;
    model.vss = 0.0;
    model.vcm = VCM;
    model.noise_on = options.noise;
    model.reset = 1;
    model.tick = 0;
    // settle once with the tick low, or the first rising tick and its reset are missed
    model.eval();

    const long total = options.skip + options.periods;
    for (long period = 0; period < total; ++period) {
        for (int64_t index = 0; index < per_period; ++index) {
            const int64_t tick = period * per_period + index;
            const double tone = amplitude * std::sin(two_pi * cycles(options.tone, options.periods, tick, per_period));
            model.vinp = VCM + tone;
            model.vinn = VCM - tone;
            model.vdd = options.vdd;
            if (options.ripple != 0.0)
                model.vdd += options.ripple * std::sin(two_pi * cycles(options.ripple_bin, options.periods, tick, per_period));
            model.p1 = index >= p1_rise && index < p1_fall;
            model.p1e = index >= p1e_rise && index < p1e_fall;
            model.p2 = index >= p2_rise && index < p2_fall;
            model.p1b = !model.p1;
            model.p1eb = !model.p1e;
            model.p2b = !model.p2;

            model.tick = 1;
            model.eval();
            model.reset = 0;

            if (index == sample && period >= options.skip) {
                const double held = model.voutp - model.voutn;
                if (!std::isfinite(held)) fail("the output is not finite in period " + std::to_string(period));
                std::fprintf(out, "%.17g\n", held);
            }

            model.tick = 0;
            model.eval();
        }
    }

    model.final();
    if (std::fclose(out) != 0) fail("can't finish " + options.out);
    return 0;
}
