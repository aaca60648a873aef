// ------------------------------------------------------------------------------
// runner.hpp  Test registry and checks for the measurement tests
// ------------------------------------------------------------------------------
#pragma once

#include <sstream>
#include <stdexcept>
#include <string>

namespace tulip::testing {

class CheckFailure : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Registration {
    Registration(const char* name, void (*body)());
};

const std::string& cases_folder();
const std::string& scratch_folder();

std::string location(const char* file, int line);

}  // namespace tulip::testing

#define TEST_CASE(name)                                                                   \
    static void name();                                                                    \
    static const tulip::testing::Registration name##_registration(#name, name);            \
    static void name()

#define CHECK(condition)                                                                   \
    do {                                                                                   \
        if (!(condition))                                                                  \
            throw tulip::testing::CheckFailure(tulip::testing::location(__FILE__, __LINE__) + \
                                               ": " #condition);                          \
    } while (false)

#define CHECK_NEAR(actual, expected, tolerance)                                            \
    do {                                                                                   \
        const double actual_value = (actual);                                              \
        const double expected_value = (expected);                                          \
        if (!(std::abs(actual_value - expected_value) <= (tolerance))) {                   \
            std::ostringstream message;                                                    \
            message.precision(12);                                                         \
            message << tulip::testing::location(__FILE__, __LINE__) << ": " #actual " = "  \
                    << actual_value << ", expected " << expected_value << " +- "           \
                    << (tolerance);                                                        \
            throw tulip::testing::CheckFailure(message.str());                             \
        }                                                                                  \
    } while (false)

#define CHECK_THROWS(expression)                                                           \
    do {                                                                                   \
        bool thrown = false;                                                               \
        try {                                                                              \
            (void)(expression);                                                            \
        } catch (const tulip::MeasureError&) {                                             \
            thrown = true;                                                                 \
        }                                                                                  \
        if (!thrown)                                                                       \
            throw tulip::testing::CheckFailure(tulip::testing::location(__FILE__, __LINE__) + \
                                               ": no error from " #expression);           \
    } while (false)

// The error must name its cause, so a missing input cannot pass for a refused one.
#define CHECK_THROWS_WITH(expression, text)                                                \
    do {                                                                                   \
        std::string message;                                                               \
        bool thrown = false;                                                               \
        try {                                                                              \
            (void)(expression);                                                            \
        } catch (const tulip::MeasureError& error) {                                       \
            thrown = true;                                                                 \
            message = error.what();                                                        \
        }                                                                                  \
        if (!thrown)                                                                       \
            throw tulip::testing::CheckFailure(tulip::testing::location(__FILE__, __LINE__) + \
                                               ": no error from " #expression);           \
        if (message.find(text) == std::string::npos)                                      \
            throw tulip::testing::CheckFailure(tulip::testing::location(__FILE__, __LINE__) + \
                                               ": error '" + message + "' lacks '" +       \
                                               std::string(text) + "'");                   \
    } while (false)
