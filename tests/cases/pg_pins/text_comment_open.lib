/* Liberty text with a comment that is never closed */
library ("text") {
    /* open
}
