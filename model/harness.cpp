// Delquar model harness
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vdelquar_model_top.h"
#include "Vdelquar_model_top__Dpi.h"
#include "verilated.h"

namespace {

constexpr double UNIT_INTERVAL_PS = 62.5;
constexpr double WORD_PS = 4000.0;
constexpr int STATUS_ADDRESS = 0x01;

// Parameter items, numbered as in delquar_lane
const std::map<std::string, int> ITEMS = {
    {"main", 0},
    {"feedforward_bit0", 1}, {"feedforward_bit1", 2}, {"feedforward_bit2", 3},
    {"feedforward_bit3", 4}, {"feedforward_bit4", 5},
    {"loop_bit0", 6}, {"loop_bit1", 7}, {"loop_bit2", 8}, {"loop_bit3", 9}, {"loop_bit4", 10},
    {"sbuf0", 11}, {"sbuf1", 12}, {"sample_delay_ps", 13}, {"dac_gain_mv", 14},
    {"dac_offset_mv", 15}, {"noise_mv", 16}, {"bias_settle_ns", 17}, {"twin_offset_mv", 18},
    {"datapath_offset_mv", 19}, {"summer_limit_mv", 20}, {"loop_fit_code", 21}, {"loop_fit", 22},
};
std::vector<double> items[23];

// Symbols sent and decisions compared
struct Record {
    long long first_symbol = -1;
    std::deque<int> symbols;
    bool comparing = false;
    double centre_ps = 0.0;
    long long compared = 0;
    long long errors = 0;
    long long phase1_errors = 0;   // of the errors, those of the phase-1 slicers
    double last_error_ps = -1.0;
    double first_compared_ps = -1.0;
    FILE* waveform = nullptr;
} record;

std::unique_ptr<Vdelquar_model_top> top;
long long edges = 0;           // 250 MHz rising edges
long long load_edge = 0;
long long cycles = 0;          // 125 MHz rising edges since the start
int pairing = 0;
unsigned status = 0;
FILE* trace = nullptr;

// Change watch since the last mark
struct Watch {
    long long changes = 0;
    long long first_change_cycle = -1;
    unsigned states_seen = 0;
    int excursion = 0;         // largest step of a tap or data DAC code from the marked codes
} watch;

struct Codes {
    unsigned feedforward, feedback, trim, calibrate, bias, ready;
    unsigned long long dac;
    // The error slicer's code alternates between the outer levels by design, so the
    // kept codes are the taps, the trim and the six data slicers' codes
    bool operator!=(const Codes& other) const {
        constexpr unsigned long long DATA_SLICERS = 0xffffffffffffULL;
        return feedforward != other.feedforward || feedback != other.feedback || trim != other.trim
               || ((dac ^ other.dac) & DATA_SLICERS) != 0;
    }
};
Codes last_codes{};
Codes marked_codes{};

Codes read_codes() {
    return Codes{top->feedforward_code, top->feedback_code, top->trim_code, top->calibrate,
                 top->bias_enable, top->ready, static_cast<unsigned long long>(top->dac_codes)};
}

int signed_dac(unsigned long long codes, int slicer) {
    unsigned code = (codes >> (8 * slicer)) & 0xff;
    int magnitude = code & 0x7f;
    return (code & 0x80) ? magnitude : -magnitude;
}

// Model time of the last 250 MHz rising edge; the lane's word 0 starts one edge after the load
int excursion(const Codes& codes, const Codes& from) {
    int largest = std::max(std::abs(static_cast<int>(codes.feedforward) - static_cast<int>(from.feedforward)),
                           std::abs(static_cast<int>(codes.feedback) - static_cast<int>(from.feedback)));
    for (int k = 0; k < 6; k++)
        largest = std::max(largest, std::abs(signed_dac(codes.dac, k) - signed_dac(from.dac, k)));
    return largest;
}

double model_time_ps() { return static_cast<double>(edges - load_edge - 2) * WORD_PS; }

void write_trace(const Codes& codes) {
    if (!trace) return;
    std::fprintf(trace, "%lld %.1f %u %u %u %u", cycles, model_time_ps() / 1000.0, status & 0xf,
                 codes.feedforward, codes.feedback, codes.trim);
    for (int k = 0; k < 7; k++) std::fprintf(trace, " %d", signed_dac(codes.dac, k));
    std::fprintf(trace, " %u %u %u\n", codes.calibrate, codes.bias, codes.ready);
}

// One 250 MHz period; true when the 125 MHz clock rose in it
bool tick() {
    bool rising = (edges + pairing) % 2 == 0;
    top->clock250 = 1;
    top->clock = rising ? 1 : 0;
    top->eval();
    edges++;
    top->clock250 = 0;
    top->eval();
    if (top->late) {
        std::printf("error a slicer instant fell past the computed samples\n");
        std::exit(3);
    }
    return rising;
}

// One 125 MHz cycle, then the watch and the trace
void cycle() {
    while (!tick()) {
    }
    cycles++;
    if (top->address == STATUS_ADDRESS) status = top->read_data;
    watch.states_seen |= 1u << (status & 0xf);
    Codes codes = read_codes();
    watch.excursion = std::max(watch.excursion, excursion(codes, marked_codes));
    if (codes != last_codes) {
        watch.changes++;
        if (watch.first_change_cycle < 0) watch.first_change_cycle = cycles;
    }
    if (codes != last_codes || codes.dac != last_codes.dac || codes.calibrate != last_codes.calibrate
        || codes.bias != last_codes.bias || codes.ready != last_codes.ready)
        write_trace(codes);
    last_codes = codes;
}

void write_register(unsigned address, unsigned value) {
    top->address = address;
    top->write_data = value;
    top->write_enable = 1;
    cycle();
    top->write_enable = 0;
    top->address = STATUS_ADDRESS;
}

unsigned read_register(unsigned address) {
    top->address = address;
    cycle();
    unsigned value = top->read_data;
    top->address = STATUS_ADDRESS;
    cycle();
    return value;
}

// Load the parameters and start the lane and the logic from rest
void start(long long phase_fs, int frame_offset, int pairing_, int prbs_skip, unsigned long long seed) {
    pairing = pairing_;
    top->clock_phase_fs = static_cast<int>(phase_fs);
    top->frame_offset = frame_offset;
    top->prbs_skip = prbs_skip;
    top->noise_seed = seed;
    top->reset_n = 0;
    top->address = STATUS_ADDRESS;
    top->write_enable = 0;
    top->load = 1;
    tick();
    load_edge = edges - 1;
    top->load = 0;
    for (int k = 0; k < 4; k++) cycle();
    // Let the logic's reset synchroniser release before the first register write
    top->reset_n = 1;
    for (int k = 0; k < 4; k++) cycle();
    last_codes = read_codes();
    write_trace(last_codes);
}

std::string command_line(std::istringstream& words, const std::string& verb) {
    std::ostringstream reply;
    if (verb == "item") {
        std::string name;
        words >> name;
        auto found = ITEMS.find(name);
        if (found == ITEMS.end()) return "error unknown item " + name;
        std::vector<double>& values = items[found->second];
        values.clear();
        double value;
        while (words >> value) values.push_back(value);
        if (!words.eof()) return "error garbled value in item " + name;
        if (values.empty()) return "error item " + name + " has no value";
        reply << "ok " << values.size();
    } else if (verb == "start") {
        long long phase_fs;
        int frame_offset, pairing_, prbs_skip;
        unsigned long long seed;
        if (!(words >> phase_fs >> frame_offset >> pairing_ >> prbs_skip >> seed))
            return "error start needs phase_fs frame_offset pairing prbs_skip seed";
        for (const auto& item : ITEMS)
            if (items[item.second].empty()) return "error item " + item.first + " not given";
        start(phase_fs, frame_offset, pairing_, prbs_skip, seed);
        reply << "ok";
    } else if (verb == "refresh") {
        top->refresh = 1;
        tick();
        top->refresh = 0;
        reply << "ok";
    } else if (verb == "phase") {
        long long phase_fs;
        if (!(words >> phase_fs)) return "error phase needs femtoseconds";
        top->clock_phase_fs = static_cast<int>(phase_fs);
        reply << "ok";
    } else if (verb == "write") {
        unsigned address, value;
        if (!(words >> address >> value)) return "error write needs address and value";
        write_register(address, value);
        reply << "ok";
    } else if (verb == "read") {
        unsigned address;
        if (!(words >> address)) return "error read needs an address";
        reply << "ok " << read_register(address);
    } else if (verb == "run") {
        long long count;
        if (!(words >> count)) return "error run needs a cycle count";
        for (long long k = 0; k < count; k++) cycle();
        reply << "ok " << status;
    } else if (verb == "wait") {
        unsigned mask, value;
        long long limit;
        if (!(words >> mask >> value >> limit)) return "error wait needs mask, value and limit";
        long long count = 0;
        while ((status & mask) != value && count < limit) {
            cycle();
            count++;
        }
        reply << ((status & mask) == value ? "ok " : "timeout ") << count << " " << status;
    } else if (verb == "record") {
        int on;
        if (!(words >> on)) return "error record needs 0 or 1";
        top->record = on ? 1 : 0;
        if (!on) {
            record.symbols.clear();
            record.first_symbol = -1;
        }
        reply << "ok";
    } else if (verb == "compare") {
        double centre_ps;
        if (!(words >> centre_ps)) return "error compare needs the eye centre in ps";
        record.comparing = true;
        record.centre_ps = centre_ps;
        record.compared = record.errors = record.phase1_errors = 0;
        record.last_error_ps = record.first_compared_ps = -1.0;
        reply << "ok";
    } else if (verb == "errors") {
        reply << "ok " << record.compared << " " << record.errors << " " << record.first_compared_ps
              << " " << record.last_error_ps << " " << record.phase1_errors;
    } else if (verb == "waveform") {
        std::string path;
        long long count;
        if (!(words >> path >> count)) return "error waveform needs a path and a cycle count";
        record.waveform = std::fopen(path.c_str(), "w");
        if (!record.waveform) return "error can't write " + path;
        top->record_waveform = 1;
        for (long long k = 0; k < count; k++) cycle();
        top->record_waveform = 0;
        std::fclose(record.waveform);
        record.waveform = nullptr;
        reply << "ok";
    } else if (verb == "symbols") {
        std::string path;
        if (!(words >> path)) return "error symbols needs a path";
        FILE* file = std::fopen(path.c_str(), "w");
        if (!file) return "error can't write " + path;
        for (size_t k = 0; k < record.symbols.size(); k++)
            std::fprintf(file, "%lld %d\n", record.first_symbol + static_cast<long long>(k), record.symbols[k]);
        std::fclose(file);
        reply << "ok " << record.symbols.size();
    } else if (verb == "trace") {
        std::string path;
        if (!(words >> path)) return "error trace needs a path";
        trace = std::fopen(path.c_str(), "w");
        if (!trace) return "error can't write " + path;
        std::fprintf(trace, "# cycle time_ns state feedforward feedback trim dac0 dac1 dac2 dac3 dac4 dac5 "
                            "dac6 calibrate bias_enable ready\n");
        reply << "ok";
    } else if (verb == "mark") {
        watch = Watch{};
        watch.states_seen = 1u << (status & 0xf);
        marked_codes = read_codes();
        reply << "ok";
    } else if (verb == "changes") {
        reply << "ok " << watch.changes << " " << watch.first_change_cycle << " " << watch.states_seen << " "
              << watch.excursion;
    } else if (verb == "codes") {
        Codes codes = read_codes();
        reply << "ok " << codes.feedforward << " " << codes.feedback << " " << codes.trim;
        for (int k = 0; k < 7; k++) reply << " " << signed_dac(codes.dac, k);
        reply << " " << codes.calibrate << " " << codes.bias << " " << codes.ready << " " << status;
    } else if (verb == "time") {
        reply << "ok " << cycles << " " << model_time_ps();
    } else {
        return "error unknown command " + verb;
    }
    return reply.str();
}

}  // namespace

// Lane parameters
int lane_length(int item) { return static_cast<int>(items[item].size()); }

double lane_value(int item, int index) {
    if (index < 0 || index >= static_cast<int>(items[item].size())) {
        std::printf("error lane asked for value %d of item %d, which holds %zu\n", index, item,
                    items[item].size());
        std::exit(3);
    }
    return items[item][index];
}

// Lane reports
void lane_record_transmit(long long index, int symbol) {
    if (record.first_symbol < 0) record.first_symbol = index;
    record.symbols.push_back(symbol);
    // Keep about 16k symbols, enough for any lag between sending and slicing
    while (record.symbols.size() > 16384 && !record.waveform) {
        record.symbols.pop_front();
        record.first_symbol++;
    }
}

void lane_record_decision(long long instant, double time_ps, int symbol, double input_mv) {
    (void)input_mv;
    if (!record.comparing || record.first_symbol < 0) return;
    long long index = std::llround((time_ps - record.centre_ps) / UNIT_INTERVAL_PS);
    long long position = index - record.first_symbol;
    if (position < 0 || position >= static_cast<long long>(record.symbols.size())) return;
    if (record.first_compared_ps < 0) record.first_compared_ps = time_ps;
    record.compared++;
    if (record.symbols[position] != symbol) {
        record.errors++;
        if (instant % 2) record.phase1_errors++;
        record.last_error_ps = time_ps;
    }
}

void lane_record_sample(long long sample, double value_mv) {
    if (record.waveform) std::fprintf(record.waveform, "%lld %.6f\n", sample, value_mv);
}

// Commands come one a line on stdin; each gets one line on stdout, "ok ..." or "error ..."
int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    top = std::make_unique<Vdelquar_model_top>(context.get());
    top->clock250 = 0;
    top->clock = 0;
    top->reset_n = 0;
    top->address = STATUS_ADDRESS;
    top->eval();

    std::string line;
    while (std::getline(std::cin, line)) {
        std::istringstream words(line);
        std::string verb;
        if (!(words >> verb)) continue;
        if (verb == "quit") break;
        std::printf("%s\n", command_line(words, verb).c_str());
        std::fflush(stdout);
    }
    if (trace) std::fclose(trace);
    top->final();
    // Free the model before its context; the other order deadlocks at exit
    top.reset();
    return 0;
}
