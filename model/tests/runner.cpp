// ------------------------------------------------------------------------------
// runner.cpp  Runs every registered measurement test
// ------------------------------------------------------------------------------
#include "runner.hpp"

#include <cstring>
#include <filesystem>
#include <iostream>
#include <vector>

namespace tulip::testing {

namespace {

struct TestCase {
    const char* name;
    void (*body)();
};

std::vector<TestCase>& registry()
{
    static std::vector<TestCase> cases;
    return cases;
}

std::string cases_path   = "tests/cases/meas";
std::string scratch_path = "build/tmp/meas_tests";

}  // namespace

Registration::Registration(const char* name, void (*body)())
{
    registry().push_back({name, body});
}

const std::string& cases_folder() { return cases_path; }
const std::string& scratch_folder() { return scratch_path; }

std::string location(const char* file, int line)
{
    return std::filesystem::path(file).filename().string() + ":" + std::to_string(line);
}

}  // namespace tulip::testing

int main(int argc, char** argv)
{
    using namespace tulip::testing;

    for (int i = 1; i + 1 < argc; i += 2) {
        if (std::strcmp(argv[i], "--cases") == 0) {
            cases_path = argv[i + 1];
        } else if (std::strcmp(argv[i], "--scratch") == 0) {
            scratch_path = argv[i + 1];
        } else {
            std::cerr << "usage: meas_tests [--cases DIR] [--scratch DIR]\n";
            return 2;
        }
    }
    if (argc % 2 == 0) {
        std::cerr << "usage: meas_tests [--cases DIR] [--scratch DIR]\n";
        return 2;
    }
    if (!std::filesystem::is_directory(cases_path)) {
        std::cerr << "meas_tests: case folder " << cases_path << " is missing\n";
        return 2;
    }
    std::filesystem::create_directories(scratch_path);

    int passed = 0;
    int failed = 0;
    for (const TestCase& test : registry()) {
        try {
            test.body();
            std::cout << "pass  " << test.name << '\n';
            ++passed;
        } catch (const std::exception& error) {
            std::cout << "FAIL  " << test.name << "  " << error.what() << '\n';
            ++failed;
        }
    }
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
