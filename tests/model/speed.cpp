#include "scenario.hpp"
#include "table.hpp"

#include <chrono>
#include <cstdio>
#include <ctime>
#include <exception>

using namespace aboc::model;

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_speed TABLE\n");
        return 2;
    }
    try {
        const Table table = read_table(argv[1]);
        const auto wall_start = std::chrono::steady_clock::now();
        const std::clock_t cpu_start = std::clock();

        Scenario scenario(table);
        scenario.run_until(100e-6);

        const double cpu = static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC;
        const double wall =
            std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_start).count();
        std::printf("100 us of cold start on %s: cpu %.3f s, wall %.3f s, lock %d\n", argv[1],
                    cpu, wall, scenario.lock() ? 1 : 0);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_speed: %s\n", error.what());
        return 1;
    }
    return 0;
}
